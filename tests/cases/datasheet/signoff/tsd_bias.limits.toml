kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 2.7
temp = -40

[[corner]]
name = "fast"
process = "ff"
vdd = 3.6
temp = 150

[[spec]]
name = "trip_145_bias"
figure = "trip.trip1_c"
min = 137
max = 153
unit = "C"
cell = "tsd_bias"
about = "Rising trip, RSEL=1, bias core extracted"
