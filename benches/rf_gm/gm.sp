* RF transconductor transconductance at 100 MHz and 4.85 GHz, and output resistance

.param vcm=0.6
.param vout=0.6
.param iref=10u

* input: vcm +- vid/2, in antiphase so that the header sees no signal
Vcm cm 0 {vcm}
Vid vid 0 dc 0 ac 1
Ep inp cm vid 0 0.5
En inn cm vid 0 -0.5

* outputs held
Vop outp 0 dc {vout} ac 0
Von outn 0 dc {vout} ac 0

* transconductor, enabled
Vdd vdd 0 {vdd}
Iref vdd ibias {iref}
Xdut inp inn outp outn vdd ibias vdd 0 rf_gm

.control
* gm of a half, as the current into outp less that into outn per volt of vid.
* ngspice's ac lin 2 stops after its first point, so three points are run and the middle one is unused.
ac lin 3 100meg 4.85g
let gd = i(Von) - i(Vop)
let gm_ms = 1e3*mag(gd[0])
let gm_hf_ratio = mag(gd[2])/mag(gd[0])
let gm_phase_deg = -180/pi*ph(gd[2]/gd[0])
print gm_ms gm_hf_ratio gm_phase_deg

* output resistance at 1 MHz, one output driven at a time, inputs held
alter @Vid[acmag] = 0
alter @Vop[acmag] = 1
ac lin 1 1meg 1meg
let rout_p = 1/mag(i(Vop))
set rout_p = "$&rout_p"
alter @Vop[acmag] = 0
alter @Von[acmag] = 1
ac lin 1 1meg 1meg
let rout_n = 1/mag(i(Von))
let rout_kohm = 1e-3*min($rout_p, rout_n)
print rout_kohm
quit
.endc
.end
