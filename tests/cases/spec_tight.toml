# Spec of a tighter slicer: 1.6 mV offset sigma at up to 200 uA, a test input of suwid size

kit = "ihp-sg13g2"
topology = "ctcomp"
limits = "limits_tight.toml"

# Ranges of the specification that its corners do not carry
[ranges]
supply_v = [1.14, 1.26]
reference_ua = [8, 12]
common_mode_v = [0.5, 0.7]

# Margins below each limit that the sizing aims for
[margins]
offset = 0.05
delay = 0.01
current = 0.01
gain_db = 20
level_v = 0.05
tail_v = 0.1

# Bias: every current is a whole number of the mirror's unit fingers, at the diode's length
[bias]
reference_ua = 10
unit_width = 1.0
unit_length = 1.0
unit_ua = 5
a1_units = 14
a2_units = 6
se_units = 7
cs_units = 2
sink_ua = 3
load_ff = 20

# A1: the pair sets the offset, the plain diode loads a low gain and a wide bandwidth
[a1]
pair_gm_id = 25
pair_finger = 10
pair_area_start = 30
load_length = 0.5
gain = 3.0

# A2: diode loads with a weak cross-coupled pair and keep-alive sinks
[a2]
pair_gm_id = 22.3
pair_length = 0.75
pair_fingers = 2
load_gm_id = 7.9
load_length = 0.75
gain = 2.2
cross_ratio_max = 0.5

# Differential to single-ended stage; the common-source PMOS copies the mirror's current density
[se]
pair_gm_id = 17.8
pair_length = 0.3
pair_fingers = 2
mirror_gm_id = 8.3
mirror_length = 0.15

# Power-down switches
[switches]
length = 0.13
drop_v = 0.009
grid = 0.5

# Sizes that no limit sets, as [w, l] in um: pull-ups, the pull-down and the logic
[fixed]
M3UA = [0.5, 0.13]
M3UB = [0.5, 0.13]
M4D = [0.5, 0.13]
MENP = [1.0, 0.13]
MENN = [0.5, 0.13]
MIP = [1.0, 0.13]
MIN = [0.5, 0.13]
MRP1 = [2.0, 0.13]
MRP2 = [2.0, 0.13]
MRN1 = [0.5, 0.13]
MRN2 = [0.5, 0.13]

# Wiring on each net in fF, coupling counted to ground, from the extraction of the hand-sized layout
# (signoff extract on commit 0632c47)
[wiring]
o1n = 16.0
o1p = 15.8
o2p = 14.9
o2n = 12.4
m3 = 7.1
x3 = 7.2
x4 = 7.7
x5 = 5.7
out = 6.6
tail1 = 24.0
tail2 = 5.7
tail3 = 6.0
