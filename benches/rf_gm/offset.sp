* RF transconductor input offset from the DC output currents and the transconductance

.param vcm=0.6
.param vout=0.6
.param iref=10u

* input: vcm +- vid/2
Vcm cm 0 {vcm}
Vid vid 0 dc 0 ac 1
Ep inp cm vid 0 0.5
En inn cm vid 0 -0.5

* outputs held
Vop outp 0 {vout}
Von outn 0 {vout}

* transconductor, enabled
Vdd vdd 0 {vdd}
Iref vdd ibias {iref}
Xdut inp inn outp outn vdd ibias vdd 0 rf_gm

.control
* The inputs reach the gates through MIM capacitors, so no DC input can null the outputs. The offset
* is the DC differential output current over the 100 MHz transconductance instead, signed as the vid
* that would cancel it.
op
let idiff = i(Vop) - i(Von)
set idiff = "$&idiff"
ac lin 1 100meg 100meg
let gdiff = real(i(Von) - i(Vop))
let vos_mv = 1e3*$idiff/gdiff
print vos_mv
quit
.endc
.end
