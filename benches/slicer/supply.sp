* S2 slicer supply current: both output states and power-down

.param vcm=0.6
.param iref=10u
.param vstep=50m

* enabled, output high
Vdd1 vdd1 0 {vdd}
Iref1 vdd1 ibias1 {iref}
Vp1 inp1 0 {vcm+vstep/2}
Vn1 inn1 0 {vcm-vstep/2}
Xhigh inp1 inn1 out1 vdd1 ibias1 vdd1 0 slicer
Cl1 out1 0 20f

* enabled, output low
Vdd2 vdd2 0 {vdd}
Iref2 vdd2 ibias2 {iref}
Vp2 inp2 0 {vcm-vstep/2}
Vn2 inn2 0 {vcm+vstep/2}
Xlow inp2 inn2 out2 vdd2 ibias2 vdd2 0 slicer
Cl2 out2 0 20f

* power-down, reference off
Vdd3 vdd3 0 {vdd}
Iref3 vdd3 ibias3 0
Ven3 en3 0 0
Vp3 inp3 0 {vcm}
Vn3 inn3 0 {vcm}
Xdown inp3 inn3 out3 en3 ibias3 vdd3 0 slicer
Cl3 out3 0 20f

.control
op
let high = -i(Vdd1)
let low = -i(Vdd2)
let idd_ua = 0.5e6*(high+low+abs(high-low))
let ipd_na = -1e9*i(Vdd3)
let out_high_v = v(out1)
let out_low_v = v(out2)
print idd_ua ipd_na out_high_v out_low_v
quit
.endc
.end
