* S2 slicer offset and hysteresis from DC sweeps up and down

.param vcm=0.6

* input: vcm +- vid/2
Vcm cm 0 {vcm}
Vid vid 0 dc 0
Ep inp cm vid 0 0.5
En inn cm vid 0 -0.5
Vhalf half 0 {vdd/2}

* slicer, enabled, 20 fF load
Vdd vdd 0 {vdd}
Iref vdd ibias 10u
Xdut inp inn out vdd ibias vdd 0 slicer
Cload out 0 20f

.control
* sweep up, then down, in 20 uV steps
dc Vid -25m 25m 20u
meas dc trip_up when v(out)=v(half) rise=1
set up = "$&trip_up"
dc Vid 25m -25m -20u
meas dc trip_down when v(out)=v(half) fall=1
let up = $up
let vos_mv = 0.5e3*(up+trip_down)
let hyst_mv = 1e3*(up-trip_down)
print vos_mv hyst_mv
quit
.endc
.end
