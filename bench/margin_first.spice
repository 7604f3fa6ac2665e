* Divider first-cell margin testbench
* The second deck of the margin_first bench, after bench/vco_top.spice: the divider's
* first cell alone is clocked through a copy of the VCO's CLK buffer at 1.0 to 1.6
* times the VCO's frequency at VCTRL = VDD, which the bench's runner passes as fvco,
* by 2 for 16 cycles and then by 3.

Vdd VDD 0 {vdd}
.csparam fvco = {fvco}
.csparam high = {vdd}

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

* clock the first cell alone at each factor, 40 cycles each
foreach factor 1.0 1.1 1.21 1.3 1.4 1.5 1.6
  let fin = $factor * fvco
  let period = 1 / fin
  let pulse = period / 2 - 25p
  let stop = 40 * period
  let rise = 15.75 * period
  alter @vpf[pulse] = [ 0 $&high $&rise 25p 25p 1 2 ]
  alter @vsrc[pulse] = [ 0 $&high 0 25p 25p $&pulse $&period ]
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
