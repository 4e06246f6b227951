# rf_gm sizes in um from an earlier hand sizing, kept as a test input of the netlist writer; suwid size gmin writes the design's own

[device.MIP]
w = 1
l = 0.13
ng = 1

[device.MIN]
w = 0.5
l = 0.13
ng = 1

[device.MBC]
w = 0.805
l = 0.13
ng = 2

[device.MB1]
w = 3.368
l = 0.13
ng = 2

[device.MSW1]
w = 0.5
l = 0.13
ng = 1

[device.MN4]
w = 0.85
l = 0.13
ng = 1

[device.MB4]
w = 0.15
l = 0.13
ng = 1

[device.MSW4]
w = 0.5
l = 0.13
ng = 1

[device.MN3]
w = 0.4
l = 0.13
ng = 1

[device.MB3]
w = 0.17
l = 0.13
ng = 1

[device.RB3]
w = 0.5
l = 150

[device.MP2]
w = 0.15
l = 0.13
ng = 1

[device.MB2]
w = 0.2
l = 0.13
ng = 1

[device.RB2]
w = 0.5
l = 41

[device.RR1]
w = 0.5
l = 150

[device.RR2]
w = 0.5
l = 150

[device.MSR]
w = 1
l = 0.13
ng = 1

[device.M0R]
w = 1
l = 0.13
ng = 1

[device.M4R]
w = 1.132
l = 0.13
ng = 1

[device.M3R]
w = 0.714
l = 0.13
ng = 1

[device.M2R]
w = 0.403
l = 0.13
ng = 1

[device.M1R]
w = 1.684
l = 0.13
ng = 1

[device.MAT]
w = 0.15
l = 0.13
ng = 1

[device.MA1]
w = 0.2
l = 8
ng = 1

[device.MA2]
w = 0.2
l = 8
ng = 1

[device.MAL1]
w = 1
l = 0.5
ng = 1

[device.MAL2]
w = 1
l = 0.5
ng = 1

[device.MSW0]
w = 0.5
l = 0.13
ng = 1

[device.CC]
w = 7
l = 7

[device.M0]
w = 38
l = 0.13
ng = 38

[device.CD]
w = 25
l = 25

[device.C1P]
w = 20
l = 20

[device.C4P]
w = 16
l = 16

[device.R1P]
w = 0.5
l = 70

[device.R4P]
w = 0.5
l = 70

[device.M4P]
w = 21.5
l = 0.13
ng = 19

[device.M3P]
w = 13.56
l = 0.13
ng = 19

[device.M2P]
w = 7.65
l = 0.13
ng = 19

[device.M1P]
w = 32
l = 0.13
ng = 19

[device.C1N]
w = 20
l = 20

[device.C4N]
w = 16
l = 16

[device.R1N]
w = 0.5
l = 70

[device.R4N]
w = 0.5
l = 70

[device.M4N]
w = 21.5
l = 0.13
ng = 19

[device.M3N]
w = 13.56
l = 0.13
ng = 19

[device.M2N]
w = 7.65
l = 0.13
ng = 19

[device.M1N]
w = 32
l = 0.13
ng = 19

