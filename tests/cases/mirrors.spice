** Switched current sources on two mirrors, a test case of the block builder
* An nfet mirror with a diode input on VSS and three outputs, each switched at
* its source, and a pfet pair whose gate comes from outside, switched the same way.
.subckt mirrors VDD VSS NB EN ENB PG O1 O2 O3 OA OB
XMN0 NB NB VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4 nf=4
XMN1 O1 NB S1 VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4 nf=4
XMN2 O2 NB S2 VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4 nf=4
XMN3 O3 NB S3 VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4 nf=4
XS1 S1 EN VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1
XS2 S2 EN VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1
XS3 S3 EN VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1
XMPA OA PG SA VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=4 nf=2
XMPB OB PG SB VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=4 nf=2
XPA SA ENB VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1
XPB SB ENB VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1
.ends
