bamvane supply current at 27 C, both RSEL settings, with every input at 0.7 VDD, and with EN low
.include netlist/tsd_top.spice

.param rsel=0 en_level=1 test_level=0 trim_level=0
* every run starts from zero supply, where the operating point is trivial
vdd VDD 0 pwl(0 0 1u {vdd})
ven ENS 0 pwl(0 0 1u 0 2u 0 2.01u {en_level*vdd})
ren ENS EN 1k
vrs RSELS 0 pwl(0 0 1u {rsel*vdd})
rrs RSELS RSEL 1k
* TEST and the six TRIM inputs follow the supply at their levels
vtest TESTS 0 pwl(0 0 1u {test_level*vdd})
rtest TESTS TEST 1k
vtrim TRIMS 0 pwl(0 0 1u {trim_level*vdd})
rtrim TRIMS TRIM 1k
ctsd TSD_N 0 2p

* running core voltage on R1, nf kT/q ln(32)
bref REF 0 v=1.018*1.380649e-23*(temper+273.15)/1.602176634e-19*ln(32)

x1 VDD 0 EN RSEL TEST TRIM TRIM TRIM TRIM TRIM TRIM TSD_N tsd_top

.control
set worst = 0
set good = 1

* every transient runs with option trtol=1 and steps of at most 20 ns: without them the supply
* ramp or the rise of EN stopped on 'timestep too small' at slow, fast and slow_highv once the
* core held the trim and test inputs (with trtol=1 alone, at slow 2 us in). reset clears the
* option, so it follows each reset

foreach level 0 1
  alterparam rsel = $level
  reset
  option trtol=1
  save i(vdd) v(vdd) v(tsd_n) v(ref) v(x1.e2)
  tran 100n 80u 0 20n

  meas tran iearly avg i(vdd) from=64u to=72u
  meas tran ilate avg i(vdd) from=72u to=80u
  meas tran e2 avg v(x1.e2) from=72u to=80u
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

* inputs at the level limits: every input at 0.7 VDD must run the macro, EN at 0.3 VDD must stop
* it. TEST high is test mode, so there TSD_N reads low with the core running
alterparam en_level = 0.7
alterparam rsel = 0.7
alterparam test_level = 0.7
alterparam trim_level = 0.7
reset
option trtol=1
save i(vdd) v(vdd) v(tsd_n) v(ref) v(x1.e2)
tran 100n 80u 0 20n
meas tran iearly avg i(vdd) from=64u to=72u
meas tran ilevels avg i(vdd) from=72u to=80u
meas tran e2 avg v(x1.e2) from=72u to=80u
meas tran eref find v(ref) at=79.9u
meas tran tsd find v(tsd_n) at=79.9u
meas tran supply find v(vdd) at=79.9u
let idd_levels = -ilevels * 1e6
echo "every input at 0.7 vdd: idd $&idd_levels uA, e2 $&e2 V against $&eref V, tsd_n $&tsd V"
if abs(e2 / eref - 1) lt 0.2 and tsd lt 0.1 * supply and abs(iearly / ilevels - 1) lt 0.01
  echo "idd_levels_ua = $&idd_levels"
end

alterparam en_level = 0.3
alterparam rsel = 0
alterparam test_level = 0
alterparam trim_level = 0
reset
option trtol=1
save i(vdd) v(vdd) v(tsd_n) v(x1.e2)
tran 100n 80u 0 20n
meas tran e2 avg v(x1.e2) from=72u to=80u
meas tran tsd find v(tsd_n) at=79.9u
meas tran supply find v(vdd) at=79.9u
let stopped = abs(e2) lt 0.005 and tsd gt 0.9 * supply
echo "en at 0.3 vdd: e2 $&e2 V, tsd_n $&tsd V"
echo "stopped_at_low_en = $&stopped"

* shut down at the corner's temperature, then at 150 C. option temp holds until the next reset
alterparam rsel = 0
alterparam en_level = 0
reset
option trtol=1
foreach hot 0 1
  if $hot = 1
    option temp = 150
  end
  save i(vdd) v(tsd_n) v(vdd) v(x1.e2)
  tran 100n 80u 0 20n
  meas tran ioff avg i(vdd) from=72u to=80u
  meas tran e2 avg v(x1.e2) from=72u to=80u
  meas tran tsd find v(tsd_n) at=79.9u
  meas tran supply find v(vdd) at=79.9u
  let ioff_ua = -ioff * 1e6
  echo "en low, hot $hot: idd $&ioff_ua uA, e2 $&e2 V, tsd_n $&tsd V"
  if abs(e2) lt 0.005 and tsd gt 0.9 * supply
    if $hot = 1
      echo "idd_off_150c_ua = $&ioff_ua"
    else
      echo "idd_off_ua = $&ioff_ua"
    end
  end
end
.endc
.end
