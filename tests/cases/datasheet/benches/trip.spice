bamvane rising trip, the includes of the real deck
.include netlist/tsd_top.spice
.include build/netlist/tsd_bias.spice
.include build/pex/tsd_core.spice
.end
