* Single-ended ring of three inverters on an ideal supply
* The driver sets the device widths nw and pw, and junction = 0 leaves out the drain and
* source areas. It adds the load on each node.

.param nw=1 pw=2.5 junction=1
Vdd VDD 0 {vdd}

XN1 n2 n1 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.35 W={nw} nf=1 ad={junction*nw*0.29} as={junction*nw*0.29} pd={junction*2*(nw+0.29)} ps={junction*2*(nw+0.29)}
XP1 n2 n1 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W={pw} nf=1 ad={junction*pw*0.29} as={junction*pw*0.29} pd={junction*2*(pw+0.29)} ps={junction*2*(pw+0.29)}
XN2 n3 n2 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.35 W={nw} nf=1 ad={junction*nw*0.29} as={junction*nw*0.29} pd={junction*2*(nw+0.29)} ps={junction*2*(nw+0.29)}
XP2 n3 n2 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W={pw} nf=1 ad={junction*pw*0.29} as={junction*pw*0.29} pd={junction*2*(pw+0.29)} ps={junction*2*(pw+0.29)}
XN3 n1 n3 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.35 W={nw} nf=1 ad={junction*nw*0.29} as={junction*nw*0.29} pd={junction*2*(nw+0.29)} ps={junction*2*(nw+0.29)}
XP3 n1 n3 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W={pw} nf=1 ad={junction*pw*0.29} as={junction*pw*0.29} pd={junction*2*(pw+0.29)} ps={junction*2*(pw+0.29)}

* start away from the ring's balanced point
.ic v(n1)=0

.control
set wr_singlescale
set wr_vecnames
tran 5p 20n
wrdata ring v(n1) v(vdd)
.endc
.end
