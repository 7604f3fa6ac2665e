* VCO tuning testbench of the study, with the VCO's own supply current
* This is the vco bench with a 0 V source in series with the DUT's VDD pin. The IBIAS
* source and the divider stand-in stay on the bench supply, so i(vidd) is the VCO's
* own current. Each tuning point also writes an idd_ record of CLK, VDD and that current.

Vdd VDD 0 {vdd}
Vidd VDD VDUT 0
Ibias VDD IBIAS 20u
Vctrl VCTRL 0 0
XDUT VDUT 0 IBIAS VCTRL CLK pll_vco
Ikick 0 xdut.ra1 pulse(0 10u 1n 10p 10p 50p 1)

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

* VCTRL at the supply first, while the operating point is at hand
op
let supply = v(vdd)
alter vctrl dc = $&supply
tran 20p 60n
wrdata clk_top v(clk) v(vctrl) v(vdd)
wrdata idd_top v(clk) v(vdd) i(vidd)
destroy all

* sweep VCTRL, one transient from the operating point each
foreach vc 0 0.2 0.3 0.45 0.55 0.65 0.75 0.85 1.0
  alter vctrl dc = $vc
  tran 20p 60n
  wrdata clk_$vc v(clk) v(vctrl) v(vdd)
  wrdata idd_$vc v(clk) v(vdd) i(vidd)
  destroy all
end
.endc
.end
