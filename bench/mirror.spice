* Current mirror testbench
* Each size takes 20 uA into IN, and a voltage-controlled source holds OUT at
* the input's drain voltage. A zero-volt source in series with each current
* reads it, and mirror.txt records the currents and the input voltages.

Vdd VDD 0 {vdd}

* mirror_s, nfet 1:1
Vin_s VDD SUP_S 0
Iin_s SUP_S IN_S 20u
XS IN_S OUT_S 0 mirror_s
Ehold_s HOLD_S 0 IN_S 0 1
Vout_s HOLD_S OUT_S 0

* mirror_m, pfet 1:4
Vin_m IN_M SINK_M 0
Iin_m SINK_M 0 20u
XM IN_M OUT_M VDD mirror_m
Ehold_m HOLD_M 0 IN_M 0 1
Vout_m OUT_M HOLD_M 0

* mirror_l, nfet 1:8
Vin_l VDD SUP_L 0
Iin_l SUP_L IN_L 20u
XL IN_L OUT_L 0 mirror_l
Ehold_l HOLD_L 0 IN_L 0 1
Vout_l HOLD_L OUT_L 0

.control
set wr_singlescale
set wr_vecnames
op
wrdata mirror.txt vin_s#branch vout_s#branch v(in_s) vin_m#branch vout_m#branch v(in_m) vin_l#branch vout_l#branch v(in_l)
.endc
.end
