# S2 slicer sizes in um, the last hand-sized design, kept as a test input

# bias mirror
[device.MB]
w = 2
l = 1
ng = 2

# A1 input stage
[device.M1T]
w = 10
l = 1
ng = 10

[device.M1S]
w = 5
l = 0.13

[device.M1A]
w = 60
l = 0.6
ng = 6

[device.M1B]
w = 60
l = 0.6
ng = 6

[device.M1DA]
w = 20
l = 0.6
ng = 2

[device.M1DB]
w = 20
l = 0.6
ng = 2

[device.M1LA]
w = 3.7
l = 0.5

[device.M1LB]
w = 3.7
l = 0.5

# A2 with keep-alive sinks
[device.M2T]
w = 4
l = 1
ng = 4

[device.M2S]
w = 2
l = 0.13

[device.M2A]
w = 12
l = 0.5
ng = 2

[device.M2B]
w = 12
l = 0.5
ng = 2

[device.M2LA]
w = 3.5
l = 0.75

[device.M2LB]
w = 3.5
l = 0.75

[device.M2XA]
w = 0.35
l = 0.75

[device.M2XB]
w = 0.35
l = 0.75

[device.M2KA]
w = 0.6
l = 1

[device.M2KB]
w = 0.6
l = 1

[device.M2KS]
w = 0.5
l = 0.13

# differential to single-ended stage
[device.M3T]
w = 5
l = 1
ng = 5

[device.M3S]
w = 3
l = 0.13

[device.M3A]
w = 4
l = 0.25
ng = 2

[device.M3B]
w = 4
l = 0.25
ng = 2

[device.M3PA]
w = 0.84
l = 0.15

[device.M3PB]
w = 0.84
l = 0.15

[device.M3UA]
w = 0.5
l = 0.13

[device.M3UB]
w = 0.5
l = 0.13

# common-source stage
[device.M4P]
w = 0.67
l = 0.15

[device.M4N]
w = 2
l = 1
ng = 2

[device.M4S]
w = 1
l = 0.13

[device.M4D]
w = 0.5
l = 0.13

# enable inverter, inverter and NOR
[device.MENP]
w = 1
l = 0.13

[device.MENN]
w = 0.5
l = 0.13

[device.MIP]
w = 1
l = 0.13

[device.MIN]
w = 0.5
l = 0.13

[device.MRP1]
w = 2
l = 0.13

[device.MRP2]
w = 2
l = 0.13

[device.MRN1]
w = 0.5
l = 0.13

[device.MRN2]
w = 0.5
l = 0.13
