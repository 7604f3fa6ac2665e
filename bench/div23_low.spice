* Divide-by-2/3 cell testbench at the lowest clock of each size's place
* The VCO runs at 410 to 516 MHz with VCTRL at 0 V over the corners, so the first cell
* of the divider sees at least 410 MHz, the second half of it and the last an eighth.
* Each size is driven 20 % below that, div23_l at 330 MHz, div23_m at 165 MHz and
* div23_s at 41.25 MHz, alone in its own transient while the other two clocks stand.

Vdd VDD 0 {vdd}
Vp P 0 {vdd * (modulus - 2)}
Vl CKL 0 pulse(0 0 1n 100p 100p 1n 2n)
Vm CKM 0 pulse(0 0 1n 100p 100p 1n 2n)
Vs CKS 0 pulse(0 0 1n 100p 100p 1n 2n)

* cells under test, each with its output driving one inverter
XS CKS OUTS VDD MOS P VDD 0 div23_s
XM CKM OUTM VDD MOM P VDD 0 div23_m
XL CKL OUTL VDD MOL P VDD 0 div23_l
XLS1 LDS OUTS 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1
XLS2 LDS OUTS VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1
XLM1 LDM OUTM 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1
XLM2 LDM OUTM VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1
XLL1 LDL OUTL 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1
XLL2 LDL OUTL VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1

.control
set wr_singlescale
set wr_vecnames
set numdgt=15
* div23_l at 330e6 Hz
op
let high = v(vdd)
let period = 1 / 330e6
let half = period / 2 - 100p
let stop = 18 * period
let step = period / 50
alter @vl[pulse] = [ 0 $&high 1n 100p 100p $&half $&period ]
tran $&step $&stop
let vdd = v(vdd)
let clk = v(ckl)
let out = v(outl)
wrdata low_l clk out vdd
alter @vl[pulse] = [ 0 0 1n 100p 100p 1n 2n ]
destroy all

* div23_m at 165e6 Hz
op
let high = v(vdd)
let period = 1 / 165e6
let half = period / 2 - 100p
let stop = 18 * period
let step = period / 50
alter @vm[pulse] = [ 0 $&high 1n 100p 100p $&half $&period ]
tran $&step $&stop
let vdd = v(vdd)
let clk = v(ckm)
let out = v(outm)
wrdata low_m clk out vdd
alter @vm[pulse] = [ 0 0 1n 100p 100p 1n 2n ]
destroy all

* div23_s at 41.25e6 Hz
op
let high = v(vdd)
let period = 1 / 41.25e6
let half = period / 2 - 100p
let stop = 18 * period
let step = period / 50
alter @vs[pulse] = [ 0 $&high 1n 100p 100p $&half $&period ]
tran $&step $&stop
let vdd = v(vdd)
let clk = v(cks)
let out = v(outs)
wrdata low_s clk out vdd
alter @vs[pulse] = [ 0 0 1n 100p 100p 1n 2n ]
destroy all
.endc
.end
