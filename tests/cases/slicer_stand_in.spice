* Behavioural stand-in of the slicer for the bench tests
*
* out = mid + swing*tanh(gain*(vid - offset + hyst/2*(out - mid)/swing)/swing), with mid and swing from the levels
* voh and vol, so the output trips at offset + hyst/2 going up and offset - hyst/2 going down. The gain
* is adc_in dB while the input common mode lies within cm_low to cm_high and adc_out dB outside it. The
* testbench sets every parameter. ngspice drops the braces of a parameter expression in a B source
* without bracketing what they held, so the expression uses parentheses alone.
*
* Hand-made waveforms for the wake-up, ramp and input-step benches: a pulse of pulse_v is added to out
* from pulse_from to pulse_to (100 ps edges), and a current pulse from 10.1 ns to 11.2 ns, just after the
* input-step bench's edge of en, moves its 2 pF load on inn by step_fall (up) in a run that starts with en
* high, or by step_rise (down) in one that starts with en low. Cheld holds en's level at the start of the
* run for far longer than a run lasts. A B source with ddt() read these steps 13% to 15% low, and missed
* the edge of the second run altogether.
.subckt slicer inp inn out en ibias vdd vss
Bout out vss V = (voh+vol)/2 + (voh-vol)/2*tanh(((v(inp)+v(inn))/2 >= cm_low && (v(inp)+v(inn))/2 <= cm_high ? pwr(10, adc_in/20) : pwr(10, adc_out/20))*(v(inp) - v(inn) - offset + hyst*(v(out) - (voh+vol)/2)/(voh-vol))/((voh-vol)/2)) + v(pulse)
Vpulse pulse vss pwl(0 0 {pulse_from} 0 {pulse_from + 0.1n} {pulse_v} {pulse_to} {pulse_v} {pulse_to + 0.1n} 0)
Rheld held en 1meg
Cheld held vss 1u
Vshape shape vss pwl(0 0 10.1n 0 10.2n 1 11.1n 1 11.2n 0)
Bstep vss inn I = v(shape)*2p/1n*(v(held) > v(vdd)/2 ? step_fall : -step_rise)
Rbias ibias vss 10k
Ren en vss 1meg
.ends
