* S2 slicer offset from one operating point, the input closed round the slicer by a bounded loop

.param vcm=0.6
.param iref=10u

* input: vcm +- vid/2, vid = loop drive + vsweep; the loop drive is 0.1 V times tanh of the output's
* distance from mid-rail, so the operating point sits at the trip point and the drive can never run away
Vcm cm 0 {vcm}
Vhalf half 0 {vdd/2}
Bloop drive 0 V = -0.1*tanh(100*(v(out) - v(half)))
Eloop held 0 drive 0 1
Vsweep vid held dc 0
Ep inp cm vid 0 0.5
En inn cm vid 0 -0.5

* slicer, enabled, 20 fF load
Vdd vdd 0 {vdd}
Iref vdd ibias {iref}
Xdut inp inn out vdd ibias vdd 0 slicer
Cload out 0 20f

.control
op
let vos_mv = 1e3*v(vid)
let out_error_mv = 1e3*(v(out) - v(half))
print vos_mv out_error_mv
quit
.endc
.end
