* Divider margin testbench
* The second deck of the margin bench, after bench/vco_top.spice: the divider is
* clocked through a copy of the VCO's CLK buffer at 1.21 times the VCO's frequency at
* VCTRL = VDD, which the bench's runner passes as fvco, while P steps through every
* modulus from 16 to 31.

Vdd VDD 0 {vdd}
.csparam fvco = {fvco}
.csparam high = {vdd}

* Modulus schedule: N = 16 + k from input cycle 20 + 52.5 k + 1.5 k^2 on, so that each
* modulus holds 3 N + 6 cycles after 20 of start: from cycle 0, 74, 131, 191, 254, 320,
* 389, 461, 536, 614, 695, 779, 866, 956, 1049 and 1145, to 1244. The control block
* writes the P bits' PWL sources from the clock period, each bit changing over half a
* cycle at the window starts where it flips.

* divider, its clock through a copy of the VCO's CLK buffer
Vsrc SRC 0 pulse(0 0 1n 50p 50p 1n 2n)
XB1 CC SRC 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.75 nf=1
XB2 CC SRC VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1.5 nf=1
XB3 CLK CC 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=2
XB4 CLK CC VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=2
Vp0 P0 0 pwl(0 0 1 0)
Vp1 P1 0 pwl(0 0 1 0)
Vp2 P2 0 pwl(0 0 1 0)
Vp3 P3 0 pwl(0 0 1 0)
XDIV CLK P0 P1 P2 P3 FB VDD 0 pll_div
XL1 LD FB 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1
XL2 LD FB VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1

.control
set wr_singlescale
set wr_vecnames
set numdgt=15

* clock the whole divider at 1.21 times the VCO, every modulus in turn
let fin = 1.21 * fvco
let period = 1 / fin
let pulse = period / 2 - 50p
let stop = 1250 * period
alter @vsrc[pulse] = [ 0 $&high 0 50p 50p $&pulse $&period ]

* P0 flips at every window start, P1 at every second, P2 at every fourth, P3 once
set points = ( 0 0 )
let level = 0
foreach start 74 131 191 254 320 389 461 536 614 695 779 866 956 1049 1145
  let before = ($start - 0.25) * period
  let after = ($start + 0.25) * period
  let was = level * high
  let level = 1 - level
  let now = level * high
  set points = ( $points $&before $&was $&after $&now )
end
alter @vp0[pwl] = [ $points ]
set points = ( 0 0 )
let level = 0
foreach start 131 254 389 536 695 866 1049
  let before = ($start - 0.25) * period
  let after = ($start + 0.25) * period
  let was = level * high
  let level = 1 - level
  let now = level * high
  set points = ( $points $&before $&was $&after $&now )
end
alter @vp1[pwl] = [ $points ]
set points = ( 0 0 )
let level = 0
foreach start 254 536 866
  let before = ($start - 0.25) * period
  let after = ($start + 0.25) * period
  let was = level * high
  let level = 1 - level
  let now = level * high
  set points = ( $points $&before $&was $&after $&now )
end
alter @vp2[pwl] = [ $points ]
set points = ( 0 0 )
let level = 0
foreach start 536
  let before = ($start - 0.25) * period
  let after = ($start + 0.25) * period
  let was = level * high
  let level = 1 - level
  let now = level * high
  set points = ( $points $&before $&was $&after $&now )
end
alter @vp3[pwl] = [ $points ]
tran 100p $&stop
let clk = v(clk)
let out = v(fb)
let vdd = v(vdd)
let p0 = v(p0)
let p1 = v(p1)
let p2 = v(p2)
let p3 = v(p3)
wrdata chain clk out vdd p0 p1 p2 p3
.endc
.end
