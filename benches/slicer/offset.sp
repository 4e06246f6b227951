* S2 slicer offset and hysteresis from DC sweeps up and down

.param vcm=0.6
.param iref=10u

* input: vcm +- vid/2
Vcm cm 0 {vcm}
Vid vid 0 dc 0
Ep inp cm vid 0 0.5
En inn cm vid 0 -0.5
Vhalf half 0 {vdd/2}

* slicer, enabled, 20 fF load
Vdd vdd 0 {vdd}
Iref vdd ibias {iref}
Xdut inp inn out vdd ibias vdd 0 slicer
Cload out 0 20f

.control
* bracket both trip points in 0.5 mV steps
dc Vid -25m 25m 0.5m
meas dc coarse_up when v(out)=v(half) rise=1
set coarse_up = "$&coarse_up"
dc Vid 25m -25m -0.5m
meas dc coarse_down when v(out)=v(half) fall=1
let coarse_up = $coarse_up
let low = min(coarse_up, coarse_down) - 1m
let high = max(coarse_up, coarse_down) + 1m
set low = "$&low"
set high = "$&high"

* sweep up, then down, through both in 20 uV steps
set filetype=binary
dc Vid $low $high 20u
write offset_up.raw v(vid) v(out) v(half)
meas dc trip_up when v(out)=v(half) rise=1
set up = "$&trip_up"
dc Vid $high $low -20u
write offset_down.raw v(vid) v(out) v(half)
meas dc trip_down when v(out)=v(half) fall=1
let up = $up
let vos_mv = 0.5e3*(up+trip_down)
let hyst_mv = 1e3*(up-trip_down)
print vos_mv hyst_mv
quit
.endc
.end
