* S2 slicer delay at 10 mV overdrive

.param vcm=0.6
.param iref=10u

* input: vcm +- vid/2, with vid = loop drive + trip + step. For the operating point a bounded loop drives vid
* by 0.1 V times tanh of the output's distance from mid-rail, so vid settles at the trip point; the loop is
* then opened, vtrip holds the trip point and vstep steps about it.
Vcm cm 0 {vcm}
Vhalf half 0 {vdd/2}
Bloop drive 0 V = -0.1*tanh(100*(v(out) - v(half)))
Eloop held 0 drive 0 1
Vtrip trip held dc 0
Vstep vid trip dc 0 pwl(0 -0.1 10n -0.1 10.1n 0.01 30.1n 0.01 30.2n 0.1 40.1n 0.1 40.2n -0.01 61n -0.01)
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
let rise_at = trip_v-0.045
let fall_at = trip_v+0.045
let half = v(half)
set rise_at = "$&rise_at"
set fall_at = "$&fall_at"
set half = "$&half"

* open the loop and hold the trip point
alter @Eloop[gain] = 0
alter @Vtrip[dc] = trip_v

* steps of 10 mV overdrive from 100 mV beyond the trip point
tran 100p 61n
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
