bamvane supply ramp 5 C and supply dropout 10 C below the rising trip, EN tied to the supply
.include netlist/tsd_top.spice

* the dc value serves the temperature sweep; the transients ramp up, and at 40 us the supply
* drops to dip for width
.param dip=0 width=1u
vdd VDD 0 dc {vdd} pwl(0 0 10u {vdd} 40u {vdd} 40.1u {dip} {40.1u+width} {dip} {40.2u+width} {vdd})
ven ENS 0 dc {vdd} pwl(0 0 10u {vdd} 40u {vdd} 40.1u {dip} {40.1u+width} {dip} {40.2u+width} {vdd})
ren ENS EN 1k
vrs RSELS 0 0
rrs RSELS RSEL 1k
ctsd TSD_N 0 2p
bref REF 0 v=1.018*1.380649e-23*(temper+273.15)/1.602176634e-19*ln(32)

x1 VDD 0 EN RSEL 0 0 0 0 0 0 0 TSD_N tsd_top

.control
save v(vdd) v(tsd_n) v(ref) v(x1.e2)

* rising trip, swept from a running core well below the release
dc temp 0 160 1
let supply = v(vdd)[0]
let half = supply / 2
let coldlevel = v(tsd_n)[0] / supply
meas dc trip when v(tsd_n) = $&half fall=1
let deviation = abs(v(x1.e2) / v(ref) - 1)
let tripped = trip + 1
meas dc drift max deviation from=0 to=$&tripped
let started = coldlevel gt 0.9 and drift lt 0.1
let band = trip - 5
let released = trip - 10
let near = trip - 3
set bandtemp = "$&band"
set dietemp = "$&released"
set neartemp = "$&near"
set swept = "$&started"

* ramp with the die just inside the hysteresis band
option temp = $bandtemp
tran 50n 30u
meas tran level find v(tsd_n) at=29.9u
meas tran top find v(vdd) at=29.9u
meas tran e2 find v(x1.e2) at=29.9u
meas tran eref find v(ref) at=29.9u
let expected = 1.018 * 1.380649e-23 * ($bandtemp + 273.15) / 1.602176634e-19 * ln(32)
let ratio = level / top
let running = abs(e2 / eref - 1) lt 0.2
let heated = abs(eref / expected - 1) lt 1e-4
echo "ramp at $bandtemp C: e2 $&e2 V against $&eref V, tsd_n $&level V"
if $swept and running and heated
  echo "band_level = $&ratio"
end

* released before the dropout, then the dropout and the return
option temp = $dietemp
tran 50n 80u
* 1 uV keeps the ratio finite while the supply is at 0 V
let ratio = v(tsd_n) / (v(vdd) + 1e-6)
meas tran before find ratio at=39.9u
meas tran lowest min ratio from=41.3u to=80u
meas tran final find ratio at=79.9u
meas tran e2 find v(x1.e2) at=79.9u
meas tran eref find v(ref) at=79.9u
let running = abs(e2 / eref - 1) lt 0.2
let settled = before gt 0.9
echo "dropout at $dietemp C: tsd_n/vdd $&before before, $&lowest lowest after, e2 $&e2 V against $&eref V"
if $swept and running and settled
  echo "dropout_level = $&final"
  echo "dropout_lowest = $&lowest"
end

* dips below the operating range, 3 C below the trip, where the hold once failed to restart. each
* is judged from 0.1 us after its own return, as the dropout is
set shallow = 1
set deepest = 1
foreach depth 0.25 0.5 0.75
  foreach width 0.5u 1u
    alterparam dip = $depth
    alterparam width = $width
    reset
    option temp = $neartemp
    tran 50n 80u
    let ratio = v(tsd_n) / (v(vdd) + 1e-6)
    let judged = 40.3u + $width
    meas tran before find ratio at=39.9u
    meas tran lowest min ratio from=$&judged to=80u
    meas tran e2 find v(x1.e2) at=79.9u
    meas tran eref find v(ref) at=79.9u
    let running = abs(e2 / eref - 1) lt 0.2
    let settled = before gt 0.9
    echo "dip to $depth V for $width at $neartemp C: tsd_n/vdd $&before before, $&lowest lowest after"
    if running and settled
      if lowest lt $deepest
        set deepest = "$&lowest"
      end
    else
      set shallow = 0
    end
  end
end
if $swept and $shallow
  echo "dip_lowest = $deepest"
end
.endc
.end
