* RF transconductor stack headroom: each stack device's drain voltage above its saturation voltage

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
* Magnitudes of VDS - VDSAT of half p's stack, in mV, and the header's drop
op
let m1_mv = 1e3*(abs(@n.xdut.xm1p.nsg13_lv_nmos[vds]) - abs(@n.xdut.xm1p.nsg13_lv_nmos[vdss]))
let m2_mv = 1e3*(abs(@n.xdut.xm2p.nsg13_lv_nmos[vds]) - abs(@n.xdut.xm2p.nsg13_lv_nmos[vdss]))
let m3_mv = 1e3*(abs(@n.xdut.xm3p.nsg13_lv_pmos[vds]) - abs(@n.xdut.xm3p.nsg13_lv_pmos[vdss]))
let m4_mv = 1e3*(abs(@n.xdut.xm4p.nsg13_lv_pmos[vds]) - abs(@n.xdut.xm4p.nsg13_lv_pmos[vdss]))
let header_mv = 1e3*(v(vdd) - v(xdut.vh))
let stack_ua = 1e6*@n.xdut.xm1p.nsg13_lv_nmos[ids]
print m1_mv m2_mv m3_mv m4_mv header_mv stack_ua
quit
.endc
.end
