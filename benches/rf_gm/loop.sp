* RF transconductor replica loop gain at the OTA output

* Corner models, temperature and vdd, then the cell copy whose vg0 net is cut: the drains of the OTA output
* (MA2, MAL2, MSW0) sit on port vg0o, while CC and the header gates stay on vg0. CC stays on the header side
* because on the OTA side it closes a loop through MA1 that the cut leaves open and unstable, which voids the
* reading. The copy and corner.inc are written beside this deck at run time.
.include corner.inc
.include rf_gm_loop.spice

.param vcm=0.6
.param vout=0.6
.param iref=10u

* hold the inputs and outputs
Vp inp 0 {vcm}
Vn inn 0 {vcm}
Vop outp 0 {vout}
Von outn 0 {vout}

* enable the transconductor
Vdd vdd 0 {vdd}
Iref vdd ibias {iref}
Xdut inp inn outp outn vdd ibias vdd 0 ota gate rf_gm_loop

* Middlebrook's double injection: Vi in series across the cut and Ii into the OTA side. Both are zero at DC,
* so the loop stays closed for the operating point, and the two runs together give the loop gain with the
* loading of both sides, as T = (Tv*Ti - 1)/(Tv + Ti + 2).
Vi gate ota dc 0 ac 1
Ii 0 ota dc 0 ac 0

.control
* inject a voltage, then a current
ac dec 20 0.1 10g
alter @Vi[acmag] = 0
alter @Ii[acmag] = 1
ac dec 20 0.1 10g

* combine the two runs
let tv = -ac1.v(ota)/ac1.v(gate)
let ti = (1 + i(Vi))/(-i(Vi))
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
wrdata loop.txt loop_db loop_deg

* measure at 0.1 Hz and at the unity-gain crossings
let dc_gain_db = loop_db[0]
let dc_phase_deg = loop_deg[0]
meas ac ugf_first_hz when loop_db=0 cross=1
meas ac ugf_hz when loop_db=0 cross=last
meas ac phase_ugf find loop_deg when loop_db=0 cross=last
let pm_deg = 180 + phase_ugf
print dc_gain_db dc_phase_deg ugf_first_hz ugf_hz pm_deg
quit
.endc
.end
