bamvane start-up after a supply ramp and after EN
.include netlist/tsd_top.spice

* supply ramp, then EN low for 10 us and high again
vdd VDD 0 pwl(0 0 10u {vdd})
ven ENS 0 pwl(0 0 10u {vdd} 30u {vdd} 30.01u 0 40u 0 40.01u {vdd})
ren ENS EN 1k

* RSEL high, because the 145 C tap leaves the least margin to read low at 165 C
vrs RSELS 0 pwl(0 0 10u {vdd})
rrs RSELS RSEL 1k
ctsd TSD_N 0 2p

* die temperature for meas.startup
btemp TC 0 v=temper

x1 VDD 0 EN RSEL 0 0 0 0 0 0 0 TSD_N tsd_top

.control
save v(vdd) v(en) v(tsd_n) v(tc) v(x1.e2) v(x1.xbias.vbn) v(x1.xbias.c2) v(x1.xcore.va)
tran 50n 60u
set wr_singlescale
set wr_vecnames
wrdata startup_waves.txt v(vdd) v(en) v(tsd_n) v(tc) v(x1.e2) v(x1.xbias.vbn) v(x1.xbias.c2) v(x1.xcore.va)
.endc
.end
