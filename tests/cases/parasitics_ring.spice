* rc-extracted ring pieces, a test case of the VCO study's parasitics edit
.subckt pll_vco VDD VSS IBIAS VCTRL CLK
R0 ra1__a_1_2t0 ra1 12.5
R1 VN__a_3_4t1 VN 3.5
R2 VDD__label0xt1 VDD 2.25
Cw0 ra1__a_1_2t0 rb1 2e-16
Cw1 ra1 VSS 3e-16
Cw2 VN VSS 4e-16
.ends
