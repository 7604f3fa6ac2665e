* VCO start-up testbench, supply ramp
* Every node starts at 0 V and VDD ramps to the corner's supply in 100 ns with no
* kick, so the ring must leave its symmetric state by itself.

.param tramp=100n
Vdd VDD 0 pwl(0 0 {tramp} {vdd})
Ibias VDD IBIAS 20u
Vctrl VCTRL 0 0
XDUT VDD 0 IBIAS VCTRL CLK pll_vco

* divider stand-in, two inverters on CLK each driving one more
XLN1 LD1 CLK 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1
XLP1 LD1 CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1
XLN2 LD2 CLK 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1
XLP2 LD2 CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1
XLN3 LE1 LD1 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1
XLP3 LE1 LD1 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1
XLN4 LE2 LD2 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1
XLP4 LE2 LD2 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1

.control
set wr_singlescale
set wr_vecnames

* one ramp at each end of the tuning range
* The step is capped at 50 ps, not the vco bench's 20 ps. At ss_cold and ff_hot the swing
* and antiphase figures moved by under 0.7 points against a 20 ps cap, and the frequency,
* which no row of this bench reads, by up to 1.1 %.
foreach vc 0.2 1.0
  alter vctrl dc = $vc
  tran 50p 200n uic
  wrdata start_ramp_$vc v(clk) v(vctrl) v(vdd) v(xdut.ra3) v(xdut.rb3)
  destroy all
end
.endc
.end
