* RF transconductor replica loop start-up from zero supply

* include the corner, then the cell as built
.include corner.inc
.include rf_gm.spice

.param vcm=0.6
.param vout=0.6
.param iref=10u
.param ramp=1u

* Every source ramps from 0 with vdd, so that under uic each node of the cell starts at 0 V. The dc values
* serve the operating point that the settled state is compared with.
Vp inp 0 dc {vcm} pwl(0 0 {ramp} {vcm})
Vn inn 0 dc {vcm} pwl(0 0 {ramp} {vcm})
Vop outp 0 dc {vout} pwl(0 0 {ramp} {vout})
Von outn 0 dc {vout} pwl(0 0 {ramp} {vout})
Vdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
Iref vdd ibias dc {iref} pwl(0 0 {ramp} {iref})
Xdut inp inn outp outn vdd ibias vdd 0 rf_gm

.control
* find the operating point for reference
op
let vr_op = v(xdut.vr)

* ramp from zero, no initial operating point
tran 2n 20u uic
let last = length(time) - 1
let stop_us = 1e6*time[last]
let vr_v = v(xdut.vr)[last]
let offset_mv = 1e3*(vr_v - v(xdut.vref)[last])
let drift_mv = 1e3*(vr_v - op1.vr_op)
let iout_ua = 1e6*max(abs(i(Vop)[last]), abs(i(Von)[last]))
wrdata start.txt v(vdd) v(xdut.vr) v(xdut.vref) v(xdut.vg0) i(Vop) i(Von)

* time the settling, to where vr stays within 1 mV of its final value
let error = abs(v(xdut.vr) - vr_v)
meas tran settle when error=1m cross=last
let settle_us = 1e6*settle
print vr_v offset_mv drift_mv iout_ua settle_us stop_us
quit
.endc
.end
