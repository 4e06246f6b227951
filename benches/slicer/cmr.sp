* S2 slicer input common-mode range: each edge by bisection between the nominal common mode and a rail

.param vcm=0.6
.param iref=10u

* input: vcm +- vid/2, with vid = loop drive + vtrip. For each common mode a bounded loop drives vid by 0.1 V
* times tanh of the output's distance from mid-rail, so vid settles at the trip point; the loop is then
* opened and vtrip holds it for the gain and the output levels.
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
* limits of dc_gain, out_high and out_low, and the width of the last bracket of each edge
set adc_min = 60
set voh_min = 1.08
set vol_max = 0.12
set resolution = 5m

* The search steps through states: 0 tests the nominal common mode, 1 a rail, 2 the middle of the bracket
* between the last passing and the first failing common mode. Every vector lives in the plot of the analysis
* that made it, so the search keeps its state in variables.
let nominal = @Vcm[dc]
let top = @Vdd[dc]
set nominal = "$&nominal"
set top = "$&top"
set state = 0
set sense = -1
set good = $nominal
set bad = 0
while 1

  * common mode of this step
  if $state = 0
    set vc = $nominal
  end
  if $state = 1
    set vc = $bad
  end
  if $state = 2
    let middle = 0.5*($good + $bad)
    set vc = "$&middle"
  end

  * trip point from the closed loop; a drive past half its range or an output off mid-rail fails the step
  alter @Vcm[dc] = $vc
  alter @Eloop[gain] = 1
  alter @Vtrip[dc] = 0
  * a loop that does not converge prints no node voltages; these values then fail the window
  let drive_mv = 1e9
  let out_error_mv = 1e9
  op
  let drive_mv = 1e3*v(held)
  let out_error_mv = 1e3*(v(out) - v(half))
  let trip_v = v(vid)
  set drive_mv = "$&drive_mv"
  set out_error_mv = "$&out_error_mv"
  set trip = "$&trip_v"
  set ok = 0
  if abs($drive_mv) >= 50 or abs($out_error_mv) >= 10
    echo "cmr step: vcm $vc V has no trip point, the drive stands at $drive_mv mV and out at $out_error_mv mV from mid-rail"
  else

    * gain at 1 kHz at the trip point, with the loop open
    alter @Eloop[gain] = 0
    alter @Vtrip[dc] = $trip
    ac lin 1 1k 1k
    let adc_db = db(v(out))
    set adc = "$&adc_db"

    * DC output levels at 10 mV overdrive; the stop is padded so that rounding keeps the second point
    let vol_at = $trip - 0.01
    let voh_at_stop = $trip + 0.01 + 1u
    set vol_at = "$&vol_at"
    set voh_at_stop = "$&voh_at_stop"
    dc Vtrip $vol_at $voh_at_stop 20m
    let vol = v(out)[0]
    let voh = v(out)[1]
    set vol = "$&vol"
    set voh = "$&voh"
    echo "cmr step: vcm $vc V, trip $trip V, gain $adc dB, high $voh V, low $vol V"
    if $adc >= $adc_min and $voh >= $voh_min and $vol <= $vol_max
      set ok = 1
    end
  end

  * the nominal common mode must pass; then each side starts at its rail
  if $state = 0
    if $ok = 0
      echo "cmr: the slicer fails at its nominal common mode of $nominal V, so the range has no edges"
      quit 1
    end
    set state = 1
  else
    set found = 0
    if $state = 1
      if $ok = 1
        set found = 1
        set edge = $vc
        echo "note: every step passed out to the rail at $vc V, so that end is a bound and not a measured edge"
      end
      set state = 2
    else
      if $ok = 1
        set good = $vc
      else
        set bad = $vc
      end
      let width = abs($good - $bad)
      if width <= $resolution
        set found = 1
        set edge = $good
      end
    end

    * record a found edge and turn to the other side, or end
    if $found = 1
      if $sense < 0
        set low_v = $edge
        set sense = 1
        set state = 1
        set good = $nominal
        set bad = $top
      else
        set high_v = $edge
        break
      end
    end
  end
end

let vcm_low_v = $low_v
let vcm_high_v = $high_v
print vcm_low_v vcm_high_v
quit
.endc
.end
