* rc-extracted cell with pieces, a test case of the netcap reader
.subckt cell VDD VSS A Y
X0 Y__a_1_2t0 A__a_3_4t1 VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.35
R0 Y__a_1_2t0 Y 12.5
R1 A__a_3_4t1 A 30.1
Cw0 Y__a_1_2t0 VSS 1.5e-16
Cw1 Y VSS 0.25f
Cw2 Y__a_1_2n3 A__a_3_4t1 2e-16
Cw3 A VDD 0.1f $ **FLOATING
Cw4 Y Y__a_1_2t0 5e-16
C5 A__a_3_4t1
+ VSS 3e-17
.ends
