* Ideal charge pump for the bench tests
* The test deck sets the currents: pump_up into VCTRL with UP high, rising by pump_slope
* of itself per volt of VCTRL above 0.6 V, pump_down out of VCTRL with DN high, pump_acq
* into or out of C2 with LOCK low, and leak_high or leak_low into C2 with both low.

.subckt pll_cp VDD VSS IBIAS UP DN LOCK VCTRL C2
Rbias IBIAS VSS 10k
Bup VDD VCTRL I = {pump_up} * (1 + {pump_slope} * (v(VCTRL) - 0.6)) * u(v(UP) - v(VDD) / 2)
Bdown VCTRL VSS I = {pump_down} * u(v(DN) - v(VDD) / 2)
Bacqup VDD C2 I = {pump_acq} * u(v(UP) - v(VDD) / 2) * u(v(VDD) / 2 - v(LOCK))
Bacqdown C2 VSS I = {pump_acq} * u(v(DN) - v(VDD) / 2) * u(v(VDD) / 2 - v(LOCK))
Bleak VDD C2 I = ({leak_high} * u(v(LOCK) - v(VDD) / 2) + {leak_low} * u(v(VDD) / 2 - v(LOCK))) * u(v(VDD) / 2 - v(UP)) * u(v(VDD) / 2 - v(DN))
.ends
