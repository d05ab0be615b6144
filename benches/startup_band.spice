bamvane supply ramp 5 C below the rising trip
.include netlist/tsd_top.spice

* the dc value serves the temperature sweep, the ramp the transient
vdd VDD 0 dc {vdd} pwl(0 0 10u {vdd})
ven ENS 0 dc {vdd} pwl(0 0 10u {vdd})
ren ENS EN 1k
vrs RSELS 0 0
rrs RSELS RSEL 1k
ctsd TSD_N 0 100f
bref REF 0 v=1.018*1.380649e-23*(temper+273.15)/1.602176634e-19*ln(32)

x1 VDD 0 EN RSEL TSD_N tsd_top

.control
save v(vdd) v(tsd_n) v(ref) v(x1.xbias.e2)

* rising trip, swept from a running core well below the release
dc temp 0 160 1
let supply = v(vdd)[0]
let half = supply / 2
let coldlevel = v(tsd_n)[0] / supply
meas dc trip when v(tsd_n) = $&half fall=1
let deviation = abs(v(x1.xbias.e2) / v(ref) - 1)
let tripped = trip + 1
meas dc drift max deviation from=0 to=$&tripped
let started = coldlevel gt 0.9 and drift lt 0.1
let band = trip - 5
set bandtemp = "$&band"
set swept = "$&started"

* ramp with the die just inside the hysteresis band
option temp = $bandtemp
tran 50n 30u
meas tran level find v(tsd_n) at=29.9u
meas tran top find v(vdd) at=29.9u
meas tran e2 find v(x1.xbias.e2) at=29.9u
meas tran eref find v(ref) at=29.9u
let expected = 1.018 * 1.380649e-23 * ($bandtemp + 273.15) / 1.602176634e-19 * ln(32)
let ratio = level / top
let running = abs(e2 / eref - 1) lt 0.2
let heated = abs(eref / expected - 1) lt 1e-4
echo "ramp at $bandtemp C: e2 $&e2 V against $&eref V, tsd_n $&level V"
if $swept and running and heated
  echo "band_level = $&ratio"
end
.endc
.end
