v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -100 60 -100 {}
L 4 60 -100 60 100 {}
L 4 60 100 -60 100 {}
L 4 -60 100 -60 -100 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=VDD dir=inout}
L 4 -80 -80 -60 -80 {}
T {VDD} -55 -86 0 0 0.2 0.2 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=VSS dir=inout}
L 4 -80 -40 -60 -40 {}
T {VSS} -55 -46 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=IBIAS dir=in}
L 4 -80 0 -60 0 {}
T {IBIAS} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=VCTRL dir=in}
L 4 -80 40 -60 40 {}
T {VCTRL} -55 34 0 0 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=CLK dir=out}
L 4 60 0 80 0 {}
T {CLK} 55 -6 0 1 0.2 0.2 {}
T {@symname} -40 -120 0 0 0.25 0.25 {}
T {@name} -40 105 0 0 0.2 0.2 {}
