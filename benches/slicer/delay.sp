* S2 slicer delay at 10 mV overdrive

.param vcm=0.6
.param iref=10u
.param trip=0

* input: vcm +- vid/2
Vcm cm 0 {vcm}
Vid vid 0 dc 0 pwl(0 {trip-0.1} 10n {trip-0.1} 10.1n {trip+0.01} 30.1n {trip+0.01} 30.2n {trip+0.1} 40.1n {trip+0.1} 40.2n {trip-0.01} 61n {trip-0.01})
Ep inp cm vid 0 0.5
En inn cm vid 0 -0.5
Vhalf half 0 {vdd/2}

* slicer, enabled, 20 fF load
Vdd vdd 0 {vdd}
Iref vdd ibias {iref}
Xdut inp inn out vdd ibias vdd 0 slicer
Cload out 0 20f

.control
* find the trip point, coarse then fine
dc Vid -50m 50m 1m
meas dc coarse when v(out)=v(half) cross=1
let low = coarse-1.5m
let high = coarse+1.5m
dc Vid $&low $&high 5u
meas dc trip_v when v(out)=v(half) cross=1
let trip_mv = 1e3*trip_v
print trip_mv
let rise_at = trip_v-0.045
let fall_at = trip_v+0.045
let half = v(half)[0]
set trip = "$&trip_v"
set rise_at = "$&rise_at"
set fall_at = "$&fall_at"
set half = "$&half"
alterparam trip=$trip
reset

* steps of 10 mV overdrive from 100 mV beyond the trip point
tran 20p 61n
set filetype=binary
write delay.raw v(vid) v(out) v(half)
meas tran tpd_rise trig v(vid) val=$rise_at rise=1 targ v(out) val=$half rise=1
meas tran tpd_fall trig v(vid) val=$fall_at fall=1 targ v(out) val=$half fall=1
meas tran voh_v find v(out) at=30.1n
meas tran vol_v find v(out) at=60.2n
let tpd_rise_ns = 1e9*tpd_rise
let tpd_fall_ns = 1e9*tpd_fall
print tpd_rise_ns tpd_fall_ns voh_v vol_v
quit
.endc
.end
