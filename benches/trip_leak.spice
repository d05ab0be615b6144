bamvane rising trip with q2's collector-substrate leakage doubled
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
cload TSD_N 0 100f
x1 VDD 0 EN RSEL TSD_N tsd_top

* 64 more collector junctions on q2's collector, as many as q2 has
xqleak0 x1.xbias.c2 x1.xbias.c2 x1.xbias.c2 0 npn13G2 Nx=1 selft=0
xqleak1 x1.xbias.c2 x1.xbias.c2 x1.xbias.c2 0 npn13G2 Nx=1 selft=0
xqleak2 x1.xbias.c2 x1.xbias.c2 x1.xbias.c2 0 npn13G2 Nx=1 selft=0
xqleak3 x1.xbias.c2 x1.xbias.c2 x1.xbias.c2 0 npn13G2 Nx=1 selft=0
xqleak4 x1.xbias.c2 x1.xbias.c2 x1.xbias.c2 0 npn13G2 Nx=1 selft=0
xqleak5 x1.xbias.c2 x1.xbias.c2 x1.xbias.c2 0 npn13G2 Nx=1 selft=0
xqleak6 x1.xbias.c2 x1.xbias.c2 x1.xbias.c2 0 npn13G2 Nx=1 selft=0
xqleak7 x1.xbias.c2 x1.xbias.c2 x1.xbias.c2 0 npn13G2 Nx=1 selft=0
xqleak8 x1.xbias.c2 x1.xbias.c2 x1.xbias.c2 0 npn13G2 Nx=1 selft=0
xqleak9 x1.xbias.c2 x1.xbias.c2 x1.xbias.c2 0 npn13G2 Nx=1 selft=0
xqleak10 x1.xbias.c2 x1.xbias.c2 x1.xbias.c2 0 npn13G2 Nx=1 selft=0
xqleak11 x1.xbias.c2 x1.xbias.c2 x1.xbias.c2 0 npn13G2 Nx=1 selft=0
xqleak12 x1.xbias.c2 x1.xbias.c2 x1.xbias.c2 0 npn13G2 Nx=1 selft=0
xqleak13 x1.xbias.c2 x1.xbias.c2 x1.xbias.c2 0 npn13G2 Nx=1 selft=0
xqleak14 x1.xbias.c2 x1.xbias.c2 x1.xbias.c2 0 npn13G2 Nx=1 selft=0
xqleak15 x1.xbias.c2 x1.xbias.c2 x1.xbias.c2 0 npn13G2 Nx=1 selft=0
xqleak16 x1.xbias.c2 x1.xbias.c2 x1.xbias.c2 0 npn13G2 Nx=1 selft=0
xqleak17 x1.xbias.c2 x1.xbias.c2 x1.xbias.c2 0 npn13G2 Nx=1 selft=0
xqleak18 x1.xbias.c2 x1.xbias.c2 x1.xbias.c2 0 npn13G2 Nx=1 selft=0
xqleak19 x1.xbias.c2 x1.xbias.c2 x1.xbias.c2 0 npn13G2 Nx=1 selft=0
xqleak20 x1.xbias.c2 x1.xbias.c2 x1.xbias.c2 0 npn13G2 Nx=1 selft=0
xqleak21 x1.xbias.c2 x1.xbias.c2 x1.xbias.c2 0 npn13G2 Nx=1 selft=0
xqleak22 x1.xbias.c2 x1.xbias.c2 x1.xbias.c2 0 npn13G2 Nx=1 selft=0
xqleak23 x1.xbias.c2 x1.xbias.c2 x1.xbias.c2 0 npn13G2 Nx=1 selft=0
xqleak24 x1.xbias.c2 x1.xbias.c2 x1.xbias.c2 0 npn13G2 Nx=1 selft=0
xqleak25 x1.xbias.c2 x1.xbias.c2 x1.xbias.c2 0 npn13G2 Nx=1 selft=0
xqleak26 x1.xbias.c2 x1.xbias.c2 x1.xbias.c2 0 npn13G2 Nx=1 selft=0
xqleak27 x1.xbias.c2 x1.xbias.c2 x1.xbias.c2 0 npn13G2 Nx=1 selft=0
xqleak28 x1.xbias.c2 x1.xbias.c2 x1.xbias.c2 0 npn13G2 Nx=1 selft=0
xqleak29 x1.xbias.c2 x1.xbias.c2 x1.xbias.c2 0 npn13G2 Nx=1 selft=0
xqleak30 x1.xbias.c2 x1.xbias.c2 x1.xbias.c2 0 npn13G2 Nx=1 selft=0
xqleak31 x1.xbias.c2 x1.xbias.c2 x1.xbias.c2 0 npn13G2 Nx=1 selft=0
xqleak32 x1.xbias.c2 x1.xbias.c2 x1.xbias.c2 0 npn13G2 Nx=1 selft=0
xqleak33 x1.xbias.c2 x1.xbias.c2 x1.xbias.c2 0 npn13G2 Nx=1 selft=0
xqleak34 x1.xbias.c2 x1.xbias.c2 x1.xbias.c2 0 npn13G2 Nx=1 selft=0
xqleak35 x1.xbias.c2 x1.xbias.c2 x1.xbias.c2 0 npn13G2 Nx=1 selft=0
xqleak36 x1.xbias.c2 x1.xbias.c2 x1.xbias.c2 0 npn13G2 Nx=1 selft=0
xqleak37 x1.xbias.c2 x1.xbias.c2 x1.xbias.c2 0 npn13G2 Nx=1 selft=0
xqleak38 x1.xbias.c2 x1.xbias.c2 x1.xbias.c2 0 npn13G2 Nx=1 selft=0
xqleak39 x1.xbias.c2 x1.xbias.c2 x1.xbias.c2 0 npn13G2 Nx=1 selft=0
xqleak40 x1.xbias.c2 x1.xbias.c2 x1.xbias.c2 0 npn13G2 Nx=1 selft=0
xqleak41 x1.xbias.c2 x1.xbias.c2 x1.xbias.c2 0 npn13G2 Nx=1 selft=0
xqleak42 x1.xbias.c2 x1.xbias.c2 x1.xbias.c2 0 npn13G2 Nx=1 selft=0
xqleak43 x1.xbias.c2 x1.xbias.c2 x1.xbias.c2 0 npn13G2 Nx=1 selft=0
xqleak44 x1.xbias.c2 x1.xbias.c2 x1.xbias.c2 0 npn13G2 Nx=1 selft=0
xqleak45 x1.xbias.c2 x1.xbias.c2 x1.xbias.c2 0 npn13G2 Nx=1 selft=0
xqleak46 x1.xbias.c2 x1.xbias.c2 x1.xbias.c2 0 npn13G2 Nx=1 selft=0
xqleak47 x1.xbias.c2 x1.xbias.c2 x1.xbias.c2 0 npn13G2 Nx=1 selft=0
xqleak48 x1.xbias.c2 x1.xbias.c2 x1.xbias.c2 0 npn13G2 Nx=1 selft=0
xqleak49 x1.xbias.c2 x1.xbias.c2 x1.xbias.c2 0 npn13G2 Nx=1 selft=0
xqleak50 x1.xbias.c2 x1.xbias.c2 x1.xbias.c2 0 npn13G2 Nx=1 selft=0
xqleak51 x1.xbias.c2 x1.xbias.c2 x1.xbias.c2 0 npn13G2 Nx=1 selft=0
xqleak52 x1.xbias.c2 x1.xbias.c2 x1.xbias.c2 0 npn13G2 Nx=1 selft=0
xqleak53 x1.xbias.c2 x1.xbias.c2 x1.xbias.c2 0 npn13G2 Nx=1 selft=0
xqleak54 x1.xbias.c2 x1.xbias.c2 x1.xbias.c2 0 npn13G2 Nx=1 selft=0
xqleak55 x1.xbias.c2 x1.xbias.c2 x1.xbias.c2 0 npn13G2 Nx=1 selft=0
xqleak56 x1.xbias.c2 x1.xbias.c2 x1.xbias.c2 0 npn13G2 Nx=1 selft=0
xqleak57 x1.xbias.c2 x1.xbias.c2 x1.xbias.c2 0 npn13G2 Nx=1 selft=0
xqleak58 x1.xbias.c2 x1.xbias.c2 x1.xbias.c2 0 npn13G2 Nx=1 selft=0
xqleak59 x1.xbias.c2 x1.xbias.c2 x1.xbias.c2 0 npn13G2 Nx=1 selft=0
xqleak60 x1.xbias.c2 x1.xbias.c2 x1.xbias.c2 0 npn13G2 Nx=1 selft=0
xqleak61 x1.xbias.c2 x1.xbias.c2 x1.xbias.c2 0 npn13G2 Nx=1 selft=0
xqleak62 x1.xbias.c2 x1.xbias.c2 x1.xbias.c2 0 npn13G2 Nx=1 selft=0
xqleak63 x1.xbias.c2 x1.xbias.c2 x1.xbias.c2 0 npn13G2 Nx=1 selft=0

.nodeset v(x1.vpb)={vdd-0.95} v(x1.vpc)={vdd-1.35} v(x1.x1)=1.3 v(x1.xbias.vbn)=0.6
+ v(x1.xbias.vnb)=0.7 v(x1.startup)=0

.include benches/trip_sweeps.inc
.end
