* Starved ring with no bleed, a VCO that stalls at low VCTRL
.subckt pll_vco VDD VSS IBIAS VCTRL CLK
XMB IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1 nf=1
XMV head VCTRL VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=1
XMH head head VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1
XMS supply head VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1
XP1 ra1 ra3 supply VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1
XN1 ra1 ra3 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.5 nf=1
XP2 ra2 ra1 supply VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1
XN2 ra2 ra1 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.5 nf=1
XP3 ra3 ra2 supply VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1
XN3 ra3 ra2 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.5 nf=1
XP4 CLK ra3 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1
XN4 CLK ra3 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1 nf=1
.ends
