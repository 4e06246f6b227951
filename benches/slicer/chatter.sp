* S2 slicer output crossings on a slow ramp through the trip point

.param vcm=0.6
.param iref=10u

* input: vcm +- vid/2, with vid = loop drive + trip + ramp. For the operating point a bounded loop drives vid
* by 0.1 V times tanh of the output's distance from mid-rail, so vid settles at the trip point; the loop is
* then opened, vtrip holds the trip point and vramp runs from 0.5 mV below it to 0.5 mV above it and back
* at 2 mV/us.
Vcm cm 0 {vcm}
Vhalf half 0 {vdd/2}
Bloop drive 0 V = -0.1*tanh(100*(v(out) - v(half)))
Eloop held 0 drive 0 1
Vtrip trip held dc 0
Vramp vid trip dc 0 pwl(0 -0.5m 500n 0.5m 1u -0.5m)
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
let half = v(half)
set half = "$&half"

* open the loop and hold the trip point
alter @Eloop[gain] = 0
alter @Vtrip[dc] = trip_v

* ramp up and back; a toggle lasts a few ns, so the largest step is 1 ns
tran 1n 1u 0 1n

* out must start low, be high at the turn and end low, each within a quarter of vdd of its rail, or the
* count is undecided
meas tran out_start find v(out) at=0
meas tran out_turn find v(out) at=500n
meas tran out_end find v(out) at=1u
if out_start > $half/2 or out_turn < 1.5*$half or out_end > $half/2
  echo "ramp: out does not settle within a quarter of vdd of the rail that the input calls for"
  quit 1
end

* count the samples at which out changes side of mid-rail
let above = v(out) gt $half
let points = length(above)
let changes = above[1,points-1] - above[0,points-2]
let crossings = floor(mean(abs(changes))*(points-1) + 0.5)
print crossings
quit
.endc
.end
