* RF transconductor gm1 + gm4 of half p at the operating point

.param vcm=0.6
.param vout=0.6
.param iref=10u

* inputs and outputs held, transconductor enabled
Vp inp 0 {vcm}
Vn inn 0 {vcm}
Vop outp 0 {vout}
Von outn 0 {vout}
Vdd vdd 0 {vdd}
Iref vdd ibias {iref}
Xdut inp inn outp outn vdd ibias vdd 0 rf_gm

.control
op
let gm_ms = 1e3*(@n.xdut.xm1p.nsg13_lv_nmos[gm] + @n.xdut.xm4p.nsg13_lv_pmos[gm])
print gm_ms
quit
.endc
.end
