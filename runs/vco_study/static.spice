* VCO release from a static pattern
* The driver adds the pattern as .ic values on the six ring nodes. Without uic they
* hold only for the operating point, and the ring is then released with no kick.

Vdd VDD 0 {vdd}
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

* release with VCTRL at the supply first
op
let supply = v(vdd)
alter vctrl dc = $&supply
tran 20p 100n
wrdata start_top v(clk) v(vctrl) v(vdd) v(xdut.ra3) v(xdut.rb3)
destroy all

* then at the window edges and at 1.0 V
foreach vc 0.45 0.85 1.0
  alter vctrl dc = $vc
  tran 20p 100n
  wrdata start_$vc v(clk) v(vctrl) v(vdd) v(xdut.ra3) v(xdut.rb3)
  destroy all
end
.endc
.end
