* Divider supply-current testbench
* The divider divides an 800 MHz clock by 20, its clock through a copy of the VCO's
* CLK buffer. Its own supply current flows through Vidd, and the buffer and the
* load on FB are fed from VDD outside it.

.param period = {1 / 800e6}
Vdd VDD 0 {vdd}
Vidd VDD VDIV 0
Vp0 P0 0 0
Vp1 P1 0 0
Vp2 P2 0 {vdd}
Vp3 P3 0 0
Vsrc SRC 0 pulse(0 {vdd} 0.2n 50p 50p {period / 2 - 50p} {period})

* copy of the VCO's CLK buffer
XB1 CC SRC 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.75 nf=1
XB2 CC SRC VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1.5 nf=1
XB3 CLK CC 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=2
XB4 CLK CC VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=2

* divider under test, its output loaded by one inverter
XDIV CLK P0 P1 P2 P3 FB VDIV 0 pll_div
XL1 LD FB 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1
XL2 LD FB VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1

* six output periods, the first for settling
.control
set wr_singlescale
set wr_vecnames
set numdgt=15
tran 10p 160n
let clk = v(clk)
let out = v(fb)
let vdd = v(vdd)
let idd = i(vidd)
wrdata div_idd clk out vdd idd
.endc
.end
