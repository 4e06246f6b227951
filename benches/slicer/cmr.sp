* S2 slicer input common-mode range: gain and output levels in 10 mV steps

.param vcm=0.6
.param iref=10u

* input: vcm +- vid/2
Vcm cm 0 {vcm}
Vid vid 0 dc 0 ac 1
Ep inp cm vid 0 0.5
En inn cm vid 0 -0.5
Vhalf half 0 {vdd/2}

* slicer, enabled, 20 fF load
Vdd vdd 0 {vdd}
Iref vdd ibias {iref}
Xdut inp inn out vdd ibias vdd 0 slicer
Cload out 0 20f

* KLU halves the run time of the sweeps on the extracted netlist
.options klu

.control
* limits of dc_gain, out_high and out_low
set adc_min = 60
set voh_min = 1.08
set vol_max = 0.12

* start at vcm
op
let start = v(cm)
set start = "$&start"

* step down to 0.3 V, then up to 0.9 V, until a step fails.
* A search that reaches its end without a failure keeps the end value.
foreach sense -1 1
  set vc = $start
  set trip = 0
  set found = 0
  while 1
    destroy all
    alter vcm dc = $vc
    set ok = 0
    repeat 1

      * bracket the trip point within 10 mV of the last one, else within 50 mV of zero
      let low = $trip - 10m
      let high = $trip + 10m
      dc Vid $&low $&high 0.5m
      let n = length(v(out))
      if v(out)[0] > v(half)[0] or v(out)[n-1] < v(half)[0]
        dc Vid -50m 50m 1m
        let n = length(v(out))
        if v(out)[0] > v(half)[0] or v(out)[n-1] < v(half)[0]
          break
        end
      end
      meas dc coarse when v(out)=v(half) cross=1

      * close in on it; a measure that finds nothing keeps its preset 1 V and fails the step
      let low = coarse-1m
      let high = coarse+1m
      dc Vid $&low $&high 25u
      let fine = 1
      meas dc fine when v(out)=v(half) cross=1
      if fine > 0.5
        break
      end
      let low = fine-40u
      let high = fine+40u
      dc Vid $&low $&high 1u
      let finer = 1
      meas dc finer when v(out)=v(half) cross=1
      if finer > 0.5
        break
      end
      let low = finer-1.5u
      let high = finer+1.5u
      dc Vid $&low $&high 0.03u
      let trip_v = 1
      meas dc trip_v when v(out)=v(half) cross=1
      if trip_v > 0.5
        break
      end
      let vol_at = trip_v-0.01
      let voh_at_stop = trip_v+0.01+1u
      set trip = "$&trip_v"
      set vol_at = "$&vol_at"
      set voh_at_stop = "$&voh_at_stop"

      * gain at 1 kHz at the trip point
      alter vid dc = $trip
      ac lin 1 1k 1k
      let adc_db = db(v(out))
      set adc = "$&adc_db"

      * DC output levels at 10 mV overdrive; the stop is padded so that rounding keeps the second point
      dc Vid $vol_at $voh_at_stop 20m
      let vol = v(out)[0]
      let voh = v(out)[1]
      set vol = "$&vol"
      set voh = "$&voh"
      echo "cmr step: vcm $vc V, trip $trip V, gain $adc dB, high $voh V, low $vol V"
      if $adc >= $adc_min and $voh >= $voh_min and $vol <= $vol_max
        set ok = 1
      end
    end

    if $ok = 0
      echo "cmr step: vcm $vc V fails"
      break
    end
    set found = 1
    set good = $vc
    let next = $vc+$sense*0.01
    if next < 0.2999 or next > 0.9001
      break
    end
    set vc = "$&next"
  end
  if $found = 0
    break
  end
  if $sense < 0
    set low_v = $good
  else
    set high_v = $good
  end
end

* print only ends that were measured
if $found = 1
  let vcm_low_v = $low_v
  let vcm_high_v = $high_v
  print vcm_low_v vcm_high_v
end
quit
.endc
.end
