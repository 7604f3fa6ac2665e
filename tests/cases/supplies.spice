** Supply nets on gates, drains and the other row kind, a test case of the block builder
.subckt supplies VDD VSS A Y
XP1 Y VSS VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 mult=1 m=1
XN1 Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1 nf=2 mult=1 m=1
XN2 VDD A Y VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1 nf=1 mult=1 m=1
XN3 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=2 nf=1 mult=1 m=1
XP2 VSS A Y VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 mult=1 m=1
.ends
