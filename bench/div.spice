* Divider testbench at 1.1 GHz
* The divider's clock comes through a copy of the VCO's CLK buffer, and P0 to P3
* are driven at the block's own ports with the bits of N - 16. FB drives one
* inverter, as the PFD's input would.

.param period = {1 / 1.1e9}
.param bits = {modulus - 16}
.param b0 = {bits - 2 * floor(bits / 2)}
.param b1 = {floor(bits / 2) - 2 * floor(bits / 4)}
.param b2 = {floor(bits / 4) - 2 * floor(bits / 8)}
.param b3 = {floor(bits / 8)}
Vdd VDD 0 {vdd}
Vp0 P0 0 {vdd * b0}
Vp1 P1 0 {vdd * b1}
Vp2 P2 0 {vdd * b2}
Vp3 P3 0 {vdd * b3}
Vsrc SRC 0 pulse(0 {vdd} 0.2n 50p 50p {period / 2 - 50p} {period})

* copy of the VCO's CLK buffer
XB1 CC SRC 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.75 nf=1
XB2 CC SRC VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1.5 nf=1
XB3 CLK CC 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=2
XB4 CLK CC VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=2

* divider under test, its output loaded by one inverter
XDIV CLK P0 P1 P2 P3 FB VDD 0 pll_div
XL1 LD FB 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1
XL2 LD FB VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1

* Run five output periods and a settling time, so that three whole periods
* follow the first with room for a late first edge.
.csparam stop = {(5 * modulus + 10) * period}
.control
set wr_singlescale
set wr_vecnames
set numdgt=15
* Cap the step at 50 ps. At ss_hot, N = 16 and 31, FB's edges moved by under 8 ps
* against a 20 ps cap, at half the cost.
tran 50p $&stop
let vdd = v(vdd)
let clk = v(clk)
let out = v(fb)
wrdata div clk out vdd
.endc
.end
