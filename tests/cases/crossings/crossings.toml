kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "tt_res_wcs_hbt_bcs"
process = "tt"
vdd = 3.3
temp = 27
res = "wcs"
cap = "wcs"
hbt = "bcs"

[[corner]]
name = "fast_res_bcs_hbt_wcs"
process = "ff"
vdd = 3.6
temp = 150
res = "bcs"
cap = "bcs"
hbt = "wcs"

[[bench]]
name = "trip"
deck = "benches/trip.spice"

[[bench]]
name = "step"
deck = "benches/step.spice"

[[spec]]
name = "supply_step"
figure = "step.glitches"
max = 0
unit = "count"
corners = ["tt"]
reason = "the crossed corners run bench trip alone"

[[spec]]
name = "trip_125"
figure = "trip.trip0_c"
min = 117
max = 133
unit = "C"

[[spec]]
name = "trip_145"
figure = "trip.trip1_c"
min = 137
max = 153
unit = "C"
