* S2 slicer common mode stepped in 5 mV from scan_from to scan_to, the trip point of each step by nested sweeps

.param vcm=0.6
.param iref=10u
.param scan_from=0.6
.param scan_to=1.2

* input: vcm +- vid/2
Vcm cm 0 {vcm}
Vid vid 0 dc 0 ac 1
Ep inp cm vid 0 0.5
En inn cm vid 0 -0.5
Vhalf half 0 {vdd/2}
Vfrom from 0 {scan_from}
Vto to 0 {scan_to}

* slicer, enabled, 20 fF load
Vdd vdd 0 {vdd}
Iref vdd ibias {iref}
Xdut inp inn out vdd ibias vdd 0 slicer
Cload out 0 20f

.control
* limits of dc_gain, out_high and out_low
set adc_min = 60
set voh_min = 1.08
set vol_max = 0.12

* The last passing common mode before the first failing one; the scan must start on a passing step
let start = @Vfrom[dc]
let stop = @Vto[dc]
set vc = "$&start"
set stop = "$&stop"
set direction = 1
if stop < start
  set direction = -1
end
set passed = 0
while 1
  alter @Vcm[dc] = $vc
  set ok = 0
  repeat 1

    * trip point: 1 mV steps over +-50 mV, then 25 uV, 1 uV and 0.03 uV steps about it
    dc Vid -50m 50m 1m
    let n = length(v(out))
    if v(out)[0] > v(half)[0] or v(out)[n-1] < v(half)[0]
      break
    end
    meas dc coarse when v(out)=v(half) cross=1
    let low = coarse-1m
    let high = coarse+1m
    dc Vid $&low $&high 25u
    meas dc fine when v(out)=v(half) cross=1
    let low = fine-40u
    let high = fine+40u
    dc Vid $&low $&high 1u
    meas dc finer when v(out)=v(half) cross=1
    let low = finer-1.5u
    let high = finer+1.5u
    dc Vid $&low $&high 0.03u
    meas dc trip_v when v(out)=v(half) cross=1
    let vol_at = trip_v-0.01
    let voh_at_stop = trip_v+0.01+1u
    set trip = "$&trip_v"
    set vol_at = "$&vol_at"
    set voh_at_stop = "$&voh_at_stop"

    * gain at 1 kHz and the levels at 10 mV overdrive
    alter @Vid[dc] = $trip
    ac lin 1 1k 1k
    let adc_db = db(v(out))
    set adc = "$&adc_db"
    dc Vid $vol_at $voh_at_stop 20m
    let vol = v(out)[0]
    let voh = v(out)[1]
    set vol = "$&vol"
    set voh = "$&voh"
    echo "scan step: vcm $vc V, trip $trip V, gain $adc dB, high $voh V, low $vol V"
    if $adc >= $adc_min and $voh >= $voh_min and $vol <= $vol_max
      set ok = 1
    end
  end
  if $ok = 0
    echo "scan step: vcm $vc V fails"
    break
  end
  set passed = 1
  set good = $vc
  let next = $vc + $direction*5m
  if ($direction > 0 and next > $stop + 1u) or ($direction < 0 and next < $stop - 1u)
    echo "scan: reached $stop V without a failing step"
    quit 1
  end
  set vc = "$&next"
end
if $passed = 0
  echo "scan: the first step fails"
  quit 1
end
let scan_edge_v = $good
print scan_edge_v
quit
.endc
.end
