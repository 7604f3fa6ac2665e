* Divide-by-2/3 cell testbench
* Each size divides a 1.1 GHz clock that reaches it through a copy of the VCO's CLK
* buffer, with MI high and P high for division by 3. Its output drives one inverter.

.param period = {1 / 1.1e9}
Vdd VDD 0 {vdd}
Vp P 0 {vdd * (modulus - 2)}
Vsrc SRC 0 pulse(0 {vdd} 0.2n 50p 50p {period / 2 - 50p} {period})

* copy of the VCO's CLK buffer, one for each size
XB1S CCS SRC 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.75 nf=1
XB2S CCS SRC VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1.5 nf=1
XB3S CKS CCS 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=2
XB4S CKS CCS VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=2
XB1M CCM SRC 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.75 nf=1
XB2M CCM SRC VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1.5 nf=1
XB3M CKM CCM 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=2
XB4M CKM CCM VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=2
XB1L CCL SRC 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.75 nf=1
XB2L CCL SRC VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1.5 nf=1
XB3L CKL CCL 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=2
XB4L CKL CCL VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=2

* cells under test
XS CKS OUTS VDD MOS P VDD 0 div23_s
XM CKM OUTM VDD MOM P VDD 0 div23_m
XL CKL OUTL VDD MOL P VDD 0 div23_l

* each output drives one inverter, as the next cell's clock input would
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
tran 5p 25n
let vdd = v(vdd)
let clk = v(cks)
let out = v(outs)
wrdata div23_s clk out vdd
let clk = v(ckm)
let out = v(outm)
wrdata div23_m clk out vdd
let clk = v(ckl)
let out = v(outl)
wrdata div23_l clk out vdd
.endc
.end
