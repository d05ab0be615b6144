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
.param t_ns=27
.nodeset v(x1.vpb)={vdd-0.900+0.31m*(t_ns-80)} v(x1.vpc)={vdd-1.255-0.83m*(t_ns-80)}
+ v(x1.x1)={1.367-2.33m*(t_ns-80)} v(x1.xbias.vbn)={0.571-1.44m*(t_ns-80)}
+ v(x1.xbias.vnb)={0.683-0.5m*(t_ns-80)} v(x1.xbias.c2)={0.575-1.43m*(t_ns-80)}
+ v(x1.e2)={3.09e-4*(t_ns+273.15)} v(x1.startup)=0.015
.option sparse

.include benches/trip_sweeps.inc
.end
