* S2 slicer input-referred noise at the trip point, 1 kHz to 10 GHz

.param vcm=0.6
.param iref=10u

* input: vcm +- vid/2, with vid = loop drive + vtrip. For the operating point a bounded loop drives vid by
* 0.1 V times tanh of the output's distance from mid-rail, so vid settles at the trip point; the loop is then
* opened and vtrip holds it.
Vcm cm 0 {vcm}
Vhalf half 0 {vdd/2}
Bloop drive 0 V = -0.1*tanh(100*(v(out) - v(half)))
Eloop held 0 drive 0 1
Vtrip vid held dc 0 ac 1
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

* open the loop and hold the trip point
alter @Eloop[gain] = 0
alter @Vtrip[dc] = trip_v

* gain at 1 kHz
op
let vout_op = v(out)
print vout_op
ac lin 1 1k 1k
let adc = mag(v(out))
let adc_db = db(v(out))
set adc = "$&adc"
print adc_db

* output noise from 1 kHz to 10 GHz, referred to the input by the gain
noise v(out) Vtrip dec 20 1k 10g
let vn_uvrms = 1e6*onoise_total/$adc
print vn_uvrms
quit
.endc
.end
