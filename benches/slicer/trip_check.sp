* S2 slicer trip point from the bounded loop against nested DC sweeps of the same sample

.param vcm=0.6
.param iref=10u

* input: vcm +- vid/2, with vid = loop drive + vtrip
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
* trip point from the closed loop, as the sign-off benches find it
* a loop that does not converge prints no node voltages; these values then fail the window
let drive_mv = 1e9
let out_error_mv = 1e9
op
let loop_v = v(vid)
let drive_mv = 1e3*v(held)
let out_error_mv = 1e3*(v(out) - v(half))
set loop_v = "$&loop_v"
print drive_mv out_error_mv

* the loop opened without a new parse, so the sample keeps its mismatch, then the sweeps that the benches
* used before the loop: 1 mV steps over +-50 mV, then 25 uV, 1 uV and 0.03 uV steps about the crossing
alter @Eloop[gain] = 0
dc Vtrip -50m 50m 1m
meas dc coarse when v(out)=v(half) cross=1
let low = coarse-1m
let high = coarse+1m
dc Vtrip $&low $&high 25u
meas dc fine when v(out)=v(half) cross=1
let low = fine-40u
let high = fine+40u
dc Vtrip $&low $&high 1u
meas dc finer when v(out)=v(half) cross=1
let low = finer-1.5u
let high = finer+1.5u
dc Vtrip $&low $&high 0.03u
meas dc sweep_v when v(out)=v(half) cross=1
let trip_loop_mv = 1e3*$loop_v
let trip_sweep_mv = 1e3*sweep_v
let difference_uv = 1e6*($loop_v - sweep_v)
print trip_loop_mv trip_sweep_mv difference_uv
quit
.endc
.end
