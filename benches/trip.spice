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

.nodeset v(x1.vpb)={vdd-0.95} v(x1.vpc)={vdd-1.35} v(x1.x1)=1.3 v(x1.xbias.vbn)=0.6
+ v(x1.xbias.vnb)=0.7 v(x1.startup)=0

.include benches/trip_sweeps.inc
.end
