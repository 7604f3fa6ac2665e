* Charge pump leakage testbench
* UP and DN are both low. VCTRL and C2 are held at the FILTER source's voltage through
* 0 V sources, so the current that the pump pushes into each node is read apart.

.param vdd=1.2
Vdd VDD 0 {vdd}
Ibias VDD IBIAS 20u
Vup UP 0 0
Vdn DN 0 0
Vlock LOCK 0 0
Vfilter FILTER 0 0.6
Vvctrl VCTRL FILTER 0
Vc2 C2 FILTER 0
XDUT VDD 0 IBIAS UP DN LOCK VCTRL C2 pll_cp

* A 1 Tohm shunt on every node gives the nodes between two off switches a DC path
* (1 pA at 1 V), and the tighter tolerance keeps the extracted pump's DC sweeps from
* stopping on a false point, as KLU did at single sweep points at the default tolerance.
.option rshunt=1e12 reltol=1e-4

.control
set wr_singlescale
set wr_vecnames

* keep the supply level for LOCK
op
let supply = v(vdd)
set high = "$&supply"
destroy all

* LOCK high, acquisition off
alter vlock dc = $high
dc vfilter 0.3 0.9 0.1
wrdata leak_lock_high v(vctrl) v(c2) i(vvctrl) i(vc2)
destroy all

* LOCK low, acquisition on
alter vlock dc = 0
dc vfilter 0.3 0.9 0.1
wrdata leak_lock_low v(vctrl) v(c2) i(vvctrl) i(vc2)
destroy all
.endc
.end
