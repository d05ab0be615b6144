bamvane EN and RSEL driven by slow edges
.include netlist/tsd_top.spice

* edge: the 0 to 100 % time of each input edge. The supply comes up in 1 us with EN low, so the
* first operating point is the trivial one at zero supply. EN rises at 5 us; 20 us after its edge
* TSD_N is read. RSEL then rises, and falls again, and TSD_N is read 20 us after each of its
* edges; EN falls last, and 20 us after its edge the macro must be stopped
.param edge=1m
.param t_en=5u t_read1={t_en+edge+20u} t_rsel={t_read1+1u} t_read2={t_rsel+edge+20u}
.param t_rsel_off={t_read2+1u} t_read2b={t_rsel_off+edge+20u}
.param t_off={t_read2b+1u} t_read3={t_off+edge+20u}
.csparam en_s={t_en} read1_s={t_read1} rsel_s={t_rsel} read2_s={t_read2} read2b_s={t_read2b}
.csparam read3_s={t_read3} stop_s={t_read3+5u}

vdd VDD 0 pwl(0 0 1u {vdd})
ven ENS 0 pwl(0 0 {t_en} 0 {t_en+edge} {vdd} {t_off} {vdd} {t_off+edge} 0)
ren ENS EN 1k
vrs RSELS 0 pwl(0 0 {t_rsel} 0 {t_rsel+edge} {vdd} {t_rsel_off} {vdd} {t_rsel_off+edge} 0)
rrs RSELS RSEL 1k
ctsd TSD_N 0 2p

* die temperature: every corner and temperature of the rows lies outside both bands
btemp TC 0 v=temper

x1 VDD 0 EN RSEL 0 0 0 0 0 0 0 TSD_N tsd_top

.control
save i(vdd) v(vdd) v(en) v(rsel) v(tsd_n) v(tc) v(x1.e2)
* steps of at most 200 ns against the 20 ns default: the peak supply current at slow_highv moved
* by 0.1 %, and the run takes a tenth of the time
tran 20n $&stop_s 0 200n
set wr_singlescale
set wr_vecnames

meas tran supply find v(vdd) at=2u
meas tran die find v(tc) at=1u
meas tran read1 find v(tsd_n) at=$&read1_s
meas tran read2 find v(tsd_n) at=$&read2_s
meas tran read2b find v(tsd_n) at=$&read2b_s
meas tran read3 find v(tsd_n) at=$&read3_s
meas tran e2_off find v(x1.e2) at=$&read3_s
meas tran low_rsel min v(tsd_n) from=$&rsel_s to=$&read2b_s
meas tran high_rsel max v(tsd_n) from=$&rsel_s to=$&read2b_s
meas tran idd_min min i(vdd) from=$&en_s to=$&read3_s

* hot reads low, cold reads high, through both RSEL edges too; EN low stops the core (E2 under
* 5 mV) and releases TSD_N
let hot = die gt 100
let held_low = read1 lt 0.1 * supply & read2 lt 0.1 * supply & read2b lt 0.1 * supply & high_rsel lt 0.1 * supply
let held_high = read1 gt 0.9 * supply & read2 gt 0.9 * supply & read2b gt 0.9 * supply & low_rsel gt 0.9 * supply
let state_ok = (hot & held_low) | ((1 - hot) & held_high)
let stop_ok = e2_off lt 5m & read3 gt 0.9 * supply
let edge_ok = state_ok & stop_ok
let idd_peak = -idd_min * 1e6
echo "edge_ok = $&edge_ok"
echo "idd_edge_peak_ua = $&idd_peak"
wrdata input_edge_waves.txt v(vdd) v(en) v(rsel) v(tsd_n) v(x1.e2) i(vdd)
.endc
.end
