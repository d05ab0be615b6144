include = "signoff/tsd_core.limits.toml"

[library]
cells = ["tsd_core"]
layout = "build/gds/{cell}.gds"
schematic = "build/netlist/{cell}_lvs.spice"

[[bench]]
name = "trip"
deck = "benches/trip.spice"
