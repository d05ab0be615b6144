include = "signoff/tsd.limits.toml"

[library]
cells = ["tsd_bias", "tsd_core"]
schematic = "build/netlist/{cell}.spice"

[[cell]]
name = "tsd_core"
layout = "build/gds/tsd_core.gds"
extracted = "build/pex/tsd_core.spice"
schematic = "build/netlist/tsd_core_lvs.spice"

[[cell]]
name = "tsd_bias"
layout = "build/gds/tsd_bias.gds"
extracted = "build/pex/tsd_bias.spice"
schematic = "build/netlist/tsd_bias.spice"

[[spec]]
name = "shutdown_current"
figure = "idd.idd_off_ua"
max = 0.1
unit = "uA"
corners = ["tt"]
reason = "typical only"
about = "Supply current with EN low at 27 C and 3.3 V"

[[spec]]
name = "load_shift"
figure = "load.load_shift_c"
max = 0.2
unit = "C"
about = "Largest move of a rising trip or a hysteresis with 2 pF and 1 uA on TSD_N"

[[spec]]
name = "trip_125_leakage"
figure = "trip_leak.trip0_c"
min = 117
max = 133
unit = "C"
corners = ["tt", "fast"]
reason = "hot corner only"
about = "Rising trip, RSEL=0, leakage doubled"

[[spec]]
name = "trip_145_leakage"
figure = "trip_leak.trip1_c"
min = 137
max = 153
unit = "C"
corners = ["tt", "fast"]
reason = "hot corner only"
about = "Rising trip, RSEL=1, leakage doubled"

[[spec]]
name = "trip_125_leakage4"
figure = "trip_leak4.trip0_c"
min = 117
max = 133
unit = "C"
corners = ["tt", "fast"]
reason = "hot corner only"
about = "Rising trip, RSEL=0, leakage four times"

[[spec]]
name = "trip_145_leakage4"
figure = "trip_leak4.trip1_c"
min = 137
max = 153
unit = "C"
corners = ["tt", "fast"]
reason = "hot corner only"
about = "Rising trip, RSEL=1, leakage four times"
