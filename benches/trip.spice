bamvane rising trip, both range settings, from below the release
.include netlist/tsd_top.spice
* a configuration that lists a block replaces its copy here with its own
.include build/netlist/tsd_bias.spice
.include build/pex/tsd_core.spice

.param en_level=1 en_check=0
vflag ENCHECK 0 {en_check}
rflag ENCHECK 0 1meg
vdd VDD 0 {vdd}
ven ENS 0 {en_level*vdd}
ren ENS EN 1k
vrsel RSELS 0 0
rrsel RSELS RSEL 1k
cload TSD_N 0 2p
x1 VDD 0 EN RSEL 0 0 0 0 0 0 0 TSD_N tsd_top

* the bias core's running point near the temperature t_ns where a sweep starts (as in bench
* trim), set before each reset, and Sparse in place of KLU: with KLU and fixed node sets, fresh
* operating points and the release jumps failed on this circuit in some mismatch samples
.include benches/running_point.inc
.option sparse

.include benches/trip_sweeps.inc
.end
