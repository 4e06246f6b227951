# Limits of a looser slicer: 3 mV offset sigma at up to 140 uA
# A test input: the slicer's limits table with the offset and supply current rows changed
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.2
temp = 125
res = "wcs"
cap = "wcs"

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.2
temp = -40
res = "wcs"
cap = "wcs"

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.2
temp = 125
res = "bcs"
cap = "bcs"

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.2
temp = -40
res = "bcs"
cap = "bcs"

[[corner]]
name = "sf"
process = "sf"
vdd = 1.2
temp = 27

[[corner]]
name = "fs"
process = "fs"
vdd = 1.2
temp = 27

[[spec]]
name = "offset_sigma"
figure = "offset.vos_mv"
cell = "slicer"
samples = 40
statistic = "sigma"
max = 3.0
unit = "mV"
about = "input offset over mismatch, mid-point of the rising and falling trip points, vcm = 0.6 V"

[[spec]]
name = "delay_rise"
figure = "delay.tpd_rise_ns"
cell = "slicer"
max = 6.0
unit = "ns"
at = {vcm = [0.5, 0.6, 0.7]}
about = "input steps from 100 mV below to 10 mV above the trip point; output to vdd/2"

[[spec]]
name = "delay_fall"
figure = "delay.tpd_fall_ns"
cell = "slicer"
max = 6.0
unit = "ns"
at = {vcm = [0.5, 0.6, 0.7]}
about = "input steps from 100 mV above to 10 mV below the trip point; output to vdd/2"

[[spec]]
name = "out_high"
figure = "delay.voh_v"
cell = "slicer"
min = 1.08
unit = "V"
at = {vcm = [0.5, 0.6, 0.7]}
about = "output 20 ns after a 10 mV overdrive step up"

[[spec]]
name = "out_low"
figure = "delay.vol_v"
cell = "slicer"
max = 0.12
unit = "V"
at = {vcm = [0.5, 0.6, 0.7]}
about = "output 20 ns after a 10 mV overdrive step down"

[[spec]]
name = "supply_current"
figure = "supply.idd_ua"
cell = "slicer"
max = 140
unit = "uA"
at = {vcm = [0.5, 0.7]}
about = "vdd current plus the ibias reference, larger of the two output states"

[[spec]]
name = "dc_gain"
figure = "gain.adc_db"
cell = "slicer"
min = 60
unit = "dB"
at = {vcm = [0.5, 0.6, 0.7]}
about = "small-signal gain from the differential input to out, at the trip point"

[[spec]]
name = "icm_low"
figure = "cmr.vcm_low_v"
cell = "slicer"
max = 0.5
unit = "V"
about = "lowest input common mode with dc_gain met and full output levels"

[[spec]]
name = "icm_high"
figure = "cmr.vcm_high_v"
cell = "slicer"
min = 0.7
unit = "V"
about = "highest input common mode with dc_gain met and full output levels"

[[spec]]
name = "pd_out_low"
figure = "wakeup.vout_pd_v"
cell = "slicer"
max = 0.12
unit = "V"
about = "out while en is low and ibias is on, with either input polarity"

[[spec]]
name = "area"
figure = "slicer.area_um2"
max = 5000
unit = "um2"

[[spec]]
name = "noise"
figure = "noise.vn_uvrms"
cell = "slicer"
max = 300
unit = "uV"
stretch = true
about = "output noise from 1 kHz to 10 GHz at the trip point, divided by the dc gain"

[[spec]]
name = "offset_sigma_extremes"
figure = "offset.vos_mv"
cell = "slicer"
samples = 40
statistic = "sigma"
max = 2.0
unit = "mV"
corners = ["ss_cold", "ff_hot"]
reason = "the binding offset row is held at tt; these two corners are measured and printed"
stretch = true
about = "input offset over mismatch at the two extreme corners, vcm = 0.6 V"

[[spec]]
name = "wakeup"
figure = "wakeup.twake_ns"
cell = "slicer"
max = 20
unit = "ns"
stretch = true
about = "en rising to out past vdd/2 for good, ibias on and the input held 10 mV above the trip point"

[[spec]]
name = "pd_current"
figure = "supply.ipd_na"
cell = "slicer"
max = 100
unit = "nA"
stretch = true
about = "vdd current while en is low, with the ibias source switched off"
