* Divider testbench at the VCO's lowest frequency
* The VCO runs with VCTRL at 0 V and its CLK drives the divider directly, as in the
* tile, with P0 to P3 at the bits of N - 16. FB drives one inverter.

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

* VCO as in the vco bench, started by a 50 ps kick into one ring node
Ibias VDD IBIAS 20u
Vctrl VCTRL 0 0
XVCO VDD 0 IBIAS VCTRL CLK pll_vco
Ikick 0 xvco.ra1 pulse(0 10u 1n 10p 10p 50p 1)

* divider under test, its output loaded by one inverter
XDIV CLK P0 P1 P2 P3 FB VDD 0 pll_div
XL1 LD FB 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1
XL2 LD FB VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1

* The VCO runs at 410 MHz or more at VCTRL = 0, so 5 N + 8 of its cycles at 400 MHz
* hold three output periods after the first with room for the start.
.csparam stop = {20n + (5 * modulus + 8) / 400e6}
.control
set wr_singlescale
set wr_vecnames
set numdgt=15
tran 100p $&stop
let clk = v(clk)
let out = v(fb)
let vdd = v(vdd)
wrdata div_low clk out vdd
.endc
.end
