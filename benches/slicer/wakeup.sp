* S2 slicer wake-up at 10 mV overdrive, out in power-down, and the wake-up glitch

.param vcm=0.6
.param iref=10u

* input: vcm +- vid/2, with vid = loop drive + trip + step. For the operating point a bounded loop drives vid
* by 0.1 V times tanh of the output's distance from mid-rail, so vid settles at the trip point; the loop is
* then opened, vtrip holds the trip point and vstep holds the input 10 mV below it, then 10 mV above it.
Vcm cm 0 {vcm}
Vhalf half 0 {vdd/2}
Bloop drive 0 V = -0.1*tanh(100*(v(out) - v(half)))
Eloop held 0 drive 0 1
Vtrip trip held dc 0
Vstep vid trip dc 0 pwl(0 -0.01 10n -0.01 10.1n 0.01 100n 0.01)
Ep inp cm vid 0 0.5
En inn cm vid 0 -0.5

* enable: high for the trip point; in the transient, low until 20 ns
Ven en 0 dc {vdd} pwl(0 0 20n 0 20.1n {vdd} 100n {vdd})

* slicer, 20 fF load
Vdd vdd 0 {vdd}
Iref vdd ibias {iref}
Xdut inp inn out en ibias vdd 0 slicer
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

* power-down at both polarities, then en rises at 20 ns
tran 100p 100n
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

* glitch: the input held 10 mV below the trip point from power-down through en rising at 20 ns; the
* highest out from en crossing mid-rail until 20 ns later
alter @Vstep[pwl] = [ 0 -0.01 100n -0.01 ]
tran 100p 41n
meas tran en_rise when v(en)=$half rise=1
let glitch_end = en_rise + 20n
meas tran glitch_v max v(out) from=$&en_rise to=$&glitch_end
print glitch_v
quit
.endc
.end
