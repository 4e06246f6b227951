* S2 slicer offset and hysteresis from a closed-loop trip point and a narrow sweep up and down

.param vcm=0.6
.param iref=10u

* go straight to gmin stepping for the operating point: the direct Newton iteration fails on the closed loop,
* and after it some samples (seed 177 at ff_hot, vcm = 0.7 V) fell through gmin and source stepping into a
* transient operating point that did not end
.option noopiter

* input: vcm +- vid/2, with vid = loop drive + vtrip. For the operating point a bounded loop drives vid by
* 0.1 V times tanh of the output's distance from mid-rail, so vid settles at the trip point; the loop is then
* opened and vtrip sweeps about it.
Vcm cm 0 {vcm}
Vhalf half 0 {vdd/2}
Bloop drive 0 V = -0.1*tanh(100*(v(out) - v(half)))
Eloop held 0 drive 0 1
Vtrip vid held dc 0
Ep inp cm vid 0 0.5
En inn cm vid 0 -0.5

* slicer, enabled, 20 fF load
Vdd vdd 0 {vdd}
Iref vdd ibias {iref}
Xdut inp inn out vdd ibias vdd 0 slicer
Cload out 0 20f

.control
* trip point from the closed loop; a drive past half its range or an output off mid-rail fails the run
* a loop that does not converge prints no node voltages; these values then fail the window
let drive_mv = 1e9
let out_error_mv = 1e9
op
let trip_v = v(vid)
let drive_mv = 1e3*v(held)
let out_error_mv = 1e3*(v(out) - v(half))
if abs(drive_mv) >= 50 or abs(out_error_mv) >= 10
  echo "loop: no trip point, the drive stands at $&drive_mv mV and out at $&out_error_mv mV from mid-rail"
  quit 1
end
let trip_mv = 1e3*trip_v
print trip_mv

* open the loop, then sweep 0.2 mV either side of the trip point in 20 uV steps, up and then down. A
* hysteresis wider than the window leaves a sweep without its crossing, and that failed measure fails the run.
alter @Eloop[gain] = 0
let low = trip_v - 0.2m
let high = trip_v + 0.2m
set low = "$&low"
set high = "$&high"
set filetype=binary
dc Vtrip $low $high 20u
write offset_up.raw v(vid) v(out) v(half)
meas dc trip_up when v(out)=v(half) rise=1
set up = "$&trip_up"
dc Vtrip $high $low -20u
write offset_down.raw v(vid) v(out) v(half)
meas dc trip_down when v(out)=v(half) fall=1
let up = $up
let vos_mv = 0.5e3*(up+trip_down)
let hyst_mv = 1e3*(up-trip_down)
print vos_mv hyst_mv
quit
.endc
.end
