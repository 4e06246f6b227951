# Sizes file cut off inside a table, for the reader tests

[device.MB]
w = 2.0
l = [2.0
