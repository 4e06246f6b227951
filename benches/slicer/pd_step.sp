* S2 slicer step on a capacitive input at the enable edges

.param vcm=0.6
.param iref=10u

* input: inp from a source at the common mode, inn on 2 pF. A switch charges the capacitor to the common mode
* and opens at 5 ns, 5 ns before the enable edge, so inn then holds its charge.
Vcm cm 0 {vcm}
Vp inp cm dc 0
Shold inn cm hold 0 hold_switch
.model hold_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12
Vhold hold 0 dc 1 pwl(0 1 5n 1 5.1n 0)
Chold inn 0 2p

* enable: falls at 10 ns; the second run makes it rise at 10 ns from power-down
Ven en 0 dc {vdd} pwl(0 {vdd} 10n {vdd} 10.1n 0)

* slicer, 20 fF load
Vdd vdd 0 {vdd}
Iref vdd ibias {iref}
Xdut inp inn out en ibias vdd 0 slicer
Cload out 0 20f

.control
* en falls from the enabled operating point. The tail drifts for microseconds, so take the largest step
* from 20 ns to 1 us after the edge; nothing else moves fast there, so the largest step is 10 ns. max and
* min see only the time points inside the window, so its start is read on its own.
tran 1n 1.01u 0 10n
meas tran inn_before find v(inn) at=9.9n
meas tran inn_start find v(inn) at=30n
meas tran inn_high max v(inn) from=30n to=1.01u
meas tran inn_low min v(inn) from=30n to=1.01u
let step_fall_mv = 1e3*max(abs(inn_start - inn_before), max(abs(inn_high - inn_before), abs(inn_low - inn_before)))
print step_fall_mv
set step_fall_mv = "$&step_fall_mv"
let supply = vecmax(v(vdd))
set supply = "$&supply"

* en rises from the power-down operating point; the step 20 ns after the edge. A new run starts a new
* plot, so the falling step is carried as a variable.
alter @Ven[pwl] = [ 0 0 10n 0 10.1n $supply ]
tran 100p 30n
meas tran inn_before find v(inn) at=9.9n
meas tran inn_after find v(inn) at=30n
let step_rise_mv = 1e3*abs(inn_after - inn_before)
print step_rise_mv

let step_mv = max($step_fall_mv, step_rise_mv)
print step_mv
quit
.endc
.end
