* RF transconductor supply current, output balance and power-down current

.param vcm=0.6
.param vout=0.6
.param iref=10u

* enabled
Vdd1 vdd1 0 {vdd}
Iref1 vdd1 ibias1 {iref}
Vp1 inp1 0 {vcm}
Vn1 inn1 0 {vcm}
Vop1 outp1 0 {vout}
Von1 outn1 0 {vout}
Xon inp1 inn1 outp1 outn1 vdd1 ibias1 vdd1 0 rf_gm

* power-down, reference off
Vdd2 vdd2 0 {vdd}
Iref2 vdd2 ibias2 0
Ven2 en2 0 0
Vp2 inp2 0 {vcm}
Vn2 inn2 0 {vcm}
Vop2 outp2 0 {vout}
Von2 outn2 0 {vout}
Xoff inp2 inn2 outp2 outn2 en2 ibias2 vdd2 0 rf_gm

.control
op
let idd_half_ua = -0.5e6*i(Vdd1)
let iout_dc_ua = 1e6*max(abs(i(Vop1)), abs(i(Von1)))
let ipd_na = -1e9*i(Vdd2)
print idd_half_ua iout_dc_ua ipd_na
quit
.endc
.end
