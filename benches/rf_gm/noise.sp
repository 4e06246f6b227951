* RF transconductor input-referred noise of one half at 4.85 GHz

.param vcm=0.6
.param vout=0.6
.param iref=10u

* input on inp alone
Vp inp 0 dc {vcm} ac 1
Vn inn 0 {vcm}

* outputs held, outp current sensed at 1 V/A
Vop outp 0 {vout}
Von outn 0 {vout}
Hsense sense 0 Vop 1

* transconductor, enabled
Vdd vdd 0 {vdd}
Iref vdd ibias {iref}
Xdut inp inn outp outn vdd ibias vdd 0 rf_gm

.control
noise v(sense) Vp lin 1 4.85g 4.85g
setplot noise1
let vn_nv = 1e9*inoise_spectrum
print vn_nv
quit
.endc
.end
