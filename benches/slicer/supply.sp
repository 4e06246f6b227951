* S2 slicer supply current: both output states and power-down

.param vcm=0.6
.param iref=10u
.param vstep=50m

* input: vcm +- vid/2
Vcm cm 0 {vcm}
Vid vid 0 dc {vstep}
Ep inp cm vid 0 0.5
En inn cm vid 0 -0.5

* slicer, 20 fF load
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Iref vdd ibias {iref}
Xdut inp inn out en ibias vdd 0 slicer
Cload out 0 20f

.control
* enabled, output high, then low. One copy of the slicer with its state altered between operating points
* converges where three copies in one deck needed ngspice's transient fallback.
op
let high = -i(Vdd)
let out_high_v = v(out)
set high = "$&high"
set out_high_v = "$&out_high_v"
let low_step = -@Vid[dc]
alter @Vid[dc] = low_step
op
let low = -i(Vdd)
let out_low_v = v(out)
set low = "$&low"
set out_low_v = "$&out_low_v"

* power-down with the reference off and the inputs together
alter @Vid[dc] = 0
alter @Ven[dc] = 0
alter @Iref[dc] = 0
op
let ipd_na = -1e9*i(Vdd)
let idd_ua = 0.5e6*($high + $low + abs($high - $low))
let out_high_v = $out_high_v
let out_low_v = $out_low_v
print idd_ua ipd_na out_high_v out_low_v
quit
.endc
.end
