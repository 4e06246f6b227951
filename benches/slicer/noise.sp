* S2 slicer input-referred noise at the trip point, 1 kHz to 10 GHz

.param vcm=0.6
.param iref=10u
.param trip=0

* input: vcm +- vid/2
Vcm cm 0 {vcm}
Vid vid 0 dc {trip} ac 1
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
dc Vid $&low $&high 10u
meas dc fine when v(out)=v(half) cross=1
let low = fine-15u
let high = fine+15u
dc Vid $&low $&high 0.03u
meas dc trip_v when v(out)=v(half) cross=1
set trip = "$&trip_v"
alterparam trip=$trip
reset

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
noise v(out) Vid dec 20 1k 10g
let vn_uvrms = 1e6*onoise_total/$adc
print vn_uvrms
quit
.endc
.end
