* S2 slicer wake-up at 10 mV overdrive, and out in power-down

.param vcm=0.6
.param iref=10u
.param trip=0

* input: 10 mV below the trip point, then 10 mV above it
Vcm cm 0 {vcm}
Vid vid 0 dc 0 pwl(0 {trip-0.01} 10n {trip-0.01} 10.1n {trip+0.01} 100n {trip+0.01})
Ep inp cm vid 0 0.5
En inn cm vid 0 -0.5
Vhalf half 0 {vdd/2}

* enable: high for the DC search; in the transient, low until 20 ns
Ven en 0 dc {vdd} pwl(0 0 20n 0 20.1n {vdd} 100n {vdd})

* slicer, 20 fF load
Vdd vdd 0 {vdd}
Iref vdd ibias {iref}
Xdut inp inn out en ibias vdd 0 slicer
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
let half = v(half)[0]
set trip = "$&trip_v"
set half = "$&half"
alterparam trip=$trip
reset

* power-down at both polarities, then en rises at 20 ns
tran 20p 100n
meas tran vpd_below find v(out) at=9.9n
meas tran vpd_above find v(out) at=19.9n
let vout_pd_v = max(vpd_below, vpd_above)
print vout_pd_v

* wake-up to the last crossing of vdd/2; out must end high.
* twake stays 0 where out never crosses.
meas tran vout_end find v(out) at=100n
let twake = 0
meas tran twake trig v(en) val=$half rise=1 targ v(out) val=$half cross=last
if vout_end > $half and twake > 0
  let twake_ns = 1e9*twake
  print twake_ns
end
quit
.endc
.end
