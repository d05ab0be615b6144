bamvane rising trip with q2's collector-substrate leakage four times its own
.include netlist/tsd_top.spice
.include build/netlist/tsd_bias.spice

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

* 192 more collector junctions on q2's collector, three times as many as q2 has, through an
* ammeter that shows they hang on the real net
.include benches/leak_units.inc
vleak x1.xbias.c2 LEAK 0
xleak1 LEAK 0 leak_units
xleak2 LEAK 0 leak_units
xleak3 LEAK 0 leak_units

* node sets on the named nodes of the macro, near the temperature t_ns and the state (ns_rs,
* ns_hot) where an operating point is sought, which every analysis sets before its reset
* (benches/running_point.py, doc/design_notes.rst "Fresh operating points"), and Sparse in place
* of the configuration's KLU: with KLU and fewer node sets, fresh operating points and the
* release jumps failed on this circuit in some mismatch samples
.include benches/running_point.inc
.option sparse

.include benches/trip_sweeps.inc

.control
option temp=125
op
wrdata leak_125.txt i(vleak) v(x1.xbias.c2)
.endc
.end
