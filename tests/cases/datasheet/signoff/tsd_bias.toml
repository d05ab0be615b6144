include = "signoff/tsd_bias.limits.toml"

[library]
cells = ["tsd_bias"]
layout = "build/gds/{cell}.gds"
schematic = "build/netlist/{cell}.spice"

[[bench]]
name = "trip"
deck = "benches/trip.spice"
