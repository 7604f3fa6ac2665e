* VCO at the top of its tuning range, the first deck of the margin benches
* VCTRL is at VDD, and CLK drives the vco bench's stand-in for the divider's first
* stage. The ring starts from its operating point and a 50 ps kick into one node.

Vdd VDD 0 {vdd}
Ibias VDD IBIAS 20u
XVCO VDD 0 IBIAS VDD CLKV pll_vco
Ikick 0 xvco.ra1 pulse(0 10u 1n 10p 10p 50p 1)

* divider stand-in, two inverters on CLK each driving one more
XLN1 LD1 CLKV 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1
XLP1 LD1 CLKV VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1
XLN2 LD2 CLKV 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1
XLP2 LD2 CLKV VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1
XLN3 LE1 LD1 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1
XLP3 LE1 LD1 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1
XLN4 LE2 LD2 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1
XLP4 LE2 LD2 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1

.control
set wr_singlescale
set wr_vecnames
set numdgt=15

* run 45 ns, read over its second half
tran 20p 45n
let clk = v(clkv)
let vdd = v(vdd)
wrdata vco clk vdd
.endc
.end
