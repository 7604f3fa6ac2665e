* ringtest: one nfet in an isolated p-well and one pfet, inside the rings
.subckt ringtest VSS VDD VPW DN GN DP GP
XMN DN GN VPW VPW sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMP DP GP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends
