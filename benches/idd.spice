bamvane supply current at 27 C, both RSEL settings
.include netlist/tsd_top.spice

.param rsel=0
vdd VDD 0 {vdd}
ven ENS 0 pwl(0 0 1u 0 1.01u {vdd})
ren ENS EN 1k
vrs RSELS 0 {rsel*vdd}
rrs RSELS RSEL 1k
ctsd TSD_N 0 100f

* running core voltage on R1, nf kT/q ln(32)
bref REF 0 v=1.018*1.380649e-23*(temper+273.15)/1.602176634e-19*ln(32)

x1 VDD 0 EN RSEL TSD_N tsd_top

.control
set worst = 0
set good = 1

foreach level 0 1
  alterparam rsel = $level
  reset
  save i(vdd) v(vdd) v(tsd_n) v(ref) v(x1.xbias.e2)
  tran 100n 80u

  meas tran iearly avg i(vdd) from=64u to=72u
  meas tran ilate avg i(vdd) from=72u to=80u
  meas tran e2 avg v(x1.xbias.e2) from=72u to=80u
  meas tran eref find v(ref) at=79.9u
  meas tran tsd find v(tsd_n) at=79.9u
  meas tran supply find v(vdd) at=79.9u

  * running core, released output, current flat over the window
  let idd = -ilate * 1e6
  let running = abs(e2 / eref - 1) lt 0.2
  let released = tsd gt 0.9 * supply
  let flat = abs(iearly / ilate - 1) lt 0.01
  echo "rsel $level: idd $&idd uA, e2 $&e2 V against $&eref V, tsd_n $&tsd V"
  if running and released and flat
    if idd gt $worst
      set worst = "$&idd"
    end
  else
    set good = 0
  end
end

if $good eq 1
  echo "idd_ua = $worst"
end
.endc
.end
