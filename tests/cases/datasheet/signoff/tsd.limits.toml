kind = "models"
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
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[corner]]
name = "fast"
process = "ff"
vdd = 3.6
temp = 150
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[corner]]
name = "fast_lowv"
process = "ff"
vdd = 2.7
temp = 150
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[corner]]
name = "slow_highv"
process = "ss"
vdd = 3.6
temp = -40
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[spec]]
name = "function"
figure = "sweep.function_ok"
min = 1
unit = "flag"
about = "Whole macro trips and releases, every corner"

[[spec]]
name = "trip_125"
figure = "sweep.trip0_c"
min = 117
max = 133
unit = "C"
about = "Rising trip, RSEL=0"

[[spec]]
name = "trip_145"
figure = "sweep.trip1_c"
min = 137
max = 153
unit = "C"
about = "Rising trip, RSEL=1"

[[spec]]
name = "hyst_125"
figure = "sweep.hyst0_c"
min = 10
max = 25
unit = "C"
about = "Hysteresis, RSEL=0"

[[spec]]
name = "hyst_145"
figure = "sweep.hyst1_c"
min = 10
max = 25
unit = "C"
about = "Hysteresis, RSEL=1"

[[spec]]
name = "sigma_125"
figure = "sweep.trip0_c"
samples = 30
statistic = "sigma"
max = 2
unit = "C"
about = "Mismatch sigma of the rising trip, RSEL=0"

[[spec]]
name = "sigma_145"
figure = "sweep.trip1_c"
samples = 30
statistic = "sigma"
max = 2
unit = "C"
about = "Mismatch sigma of the rising trip, RSEL=1"

[[spec]]
name = "supply_step"
figure = "step.glitches"
max = 0
unit = "count"
about = "Glitches on TSD_N from a supply step"

[[spec]]
name = "supply_current"
figure = "idd.idd_ua"
max = 20
unit = "uA"
about = "Supply current at 27 C and 3.3 V"
corners = ["tt"]
reason = "typical only"

[[spec]]
name = "startup_ramp"
figure = "startup.ramp_us"
max = 20
unit = "us"
about = "TSD_N valid after a supply ramp"
at = {temp = [-40, 27, 165]}

[[spec]]
name = "startup_en"
figure = "startup.en_us"
max = 20
unit = "us"
about = "TSD_N valid after EN rises"
at = {temp = [-40, 27, 165]}

[[spec]]
name = "bias_startup"
figure = "startup.bias_us"
max = 20
unit = "us"
about = "Bias core within 2 % of its running current"
at = {temp = [-40, 27, 165]}

[[spec]]
name = "model_agreement"
figure = "model.trip_err_c"
max = 2
unit = "C"
about = "Model against transistors, rising trip"
corners = ["tt"]
reason = "typical only"

[[spec]]
name = "trip_125_tight"
figure = "sweep.trip0_c"
min = 120
max = 130
unit = "C"
stretch = true
about = "Rising trip, RSEL=0, within 5 C"
