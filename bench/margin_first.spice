* Divider first-cell margin testbench
* The VCO runs with VCTRL at VDD and its frequency is read from CLK. Then the VCO's
* supply is cut, and the divider's first cell alone is clocked through a copy of the
* VCO's CLK buffer at 1.0 to 1.6 times the VCO's frequency, by 2 for 16 cycles and
* then by 3.

Vdd VDD 0 {vdd}

* VCO, loaded as in the vco bench, on a supply of its own that is cut after it
Vvco VVCO 0 {vdd}
Ibias VVCO IBIAS 20u
XVCO VVCO 0 IBIAS VVCO CLKV pll_vco
Ikick 0 xvco.ra1 pulse(0 10u 1n 10p 10p 50p 1)
XLN1 LD1 CLKV 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1
XLP1 LD1 CLKV VVCO VVCO sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1
XLN2 LD2 CLKV 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1
XLP2 LD2 CLKV VVCO VVCO sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1
XLN3 LE1 LD1 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1
XLP3 LE1 LD1 VVCO VVCO sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1
XLN4 LE2 LD2 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1
XLP4 LE2 LD2 VVCO VVCO sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1

* first cell alone, by 2 for 16 cycles and then by 3
Vsrc SRC 0 pulse(0 0 1n 25p 25p 1n 2n)
XB1 CC SRC 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.75 nf=1
XB2 CC SRC VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1.5 nf=1
XB3 CK1 CC 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=2
XB4 CK1 CC VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=2
Vpf PF 0 pulse(0 0 1n 25p 25p 1 2)
XFIRST CK1 OUT1 VDD MO1 PF VDD 0 div23_l
XM1 LM OUT1 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1
XM2 LM OUT1 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1

.control
set wr_singlescale
set wr_vecnames
set numdgt=15

* VCO frequency from 20 periods after 20 ns, as the measure reads it
tran 20p 45n
let half = v(vdd)[0] / 2
meas tran tvco trig v(clkv) val=$&half td=20n rise=1 targ v(clkv) val=$&half td=20n rise=21
let clk = v(clkv)
let vdd = v(vdd)
wrdata vco clk vdd
let fvco = 20 / tvco
let high = vdd[0]
set fvco = "$&fvco"
set high = "$&high"
destroy all
alter vvco dc = 0
alter ibias dc = 0

* first cell alone at each factor, 40 cycles each
foreach factor 1.0 1.1 1.2 1.3 1.4 1.5 1.6
  let fin = $factor * $fvco
  let period = 1 / fin
  let pulse = period / 2 - 25p
  let stop = 40 * period
  let rise = 15.75 * period
  alter @vpf[pulse] = [ 0 $high $&rise 25p 25p 1 2 ]
  alter @vsrc[pulse] = [ 0 $high 0 25p 25p $&pulse $&period ]
  tran 10p $&stop
  let clk = v(ck1)
  let out = v(out1)
  let vdd = v(vdd)
  let p = v(pf)
  wrdata first_$factor clk out vdd p
  destroy all
end
.endc
.end
