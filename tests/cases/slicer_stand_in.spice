* Behavioural stand-in of the slicer for the bench tests
*
* out = mid + swing*tanh(gain*(vid - offset + hyst/2*(out - mid)/swing)/swing), with mid and swing from the levels
* voh and vol, so the output trips at offset + hyst/2 going up and offset - hyst/2 going down. The gain
* is adc_in dB while the input common mode lies within cm_low to cm_high and adc_out dB outside it. The
* testbench sets every parameter. ngspice drops the braces of a parameter expression in a B source
* without bracketing what they held, so the expression uses parentheses alone.
.subckt slicer inp inn out en ibias vdd vss
Bout out vss V = (voh+vol)/2 + (voh-vol)/2*tanh(((v(inp)+v(inn))/2 >= cm_low && (v(inp)+v(inn))/2 <= cm_high ? pwr(10, adc_in/20) : pwr(10, adc_out/20))*(v(inp) - v(inn) - offset + hyst*(v(out) - (voh+vol)/2)/(voh-vol))/((voh-vol)/2))
Rbias ibias vss 10k
Ren en vss 1meg
.ends
