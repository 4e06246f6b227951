* S2 slicer input pair transconductance at the operating point with both inputs at the common mode

.param vcm=0.6
.param iref=10u

* inputs together, slicer enabled, 20 fF load
Vp inp 0 {vcm}
Vn inn 0 {vcm}
Vdd vdd 0 {vdd}
Iref vdd ibias {iref}
Xdut inp inn out vdd ibias vdd 0 slicer
Cload out 0 20f

.control
op
let gm_us = 1e6*@n.xdut.xm1a.nsg13_lv_nmos[gm]
print gm_us
quit
.endc
.end
