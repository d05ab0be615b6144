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
name = "trip_125_core"
figure = "trip.trip0_c"
min = 117
max = 133
unit = "C"
cell = "tsd_core"
about = "Rising trip, RSEL=0, core extracted"
