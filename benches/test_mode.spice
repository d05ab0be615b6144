bamvane test mode: TEST trips TSD_N at 27 C and -40 C, and a TEST pulse inside the hysteresis band
.include netlist/tsd_top.spice

* each transient starts with EN and TEST low. EN rises at 2 us in 1 us and the power-up hold
* runs for about 10 us; TSD_N is read at 24 us. TEST rises at 25 us in 1 us and TSD_N is read
* 140 us after TEST began to rise, because at -40 C VA takes up to about 75 us to fall below the
* tap; TEST falls at 176 us in 1 us, which restarts the hold, and TSD_N
* is read 30 us after TEST began to fall, having stayed high from 3 us after that. the third run
* sits at the measured trip - 15 C at RSEL low, inside the hysteresis band, where only the hold
* clears the hysteresis that the test switched on
.param t_test=25u t_off=176u
.csparam before_s={t_test-1u} test_s={t_test} tested_s={t_test+140u} off_s={t_off}
.csparam quiet_s={t_off+3u} after_s={t_off+30u} stop_s={t_off+31u}
vdd VDD 0 {vdd}
ven ENS ENDC pwl(0 0 2u 0 3u {vdd})
ven_dc ENDC 0 0
ren ENS EN 1k
vrsel RSELS 0 0
rrsel RSELS RSEL 1k
vtest TESTS 0 pwl(0 0 {t_test} 0 {t_test+1u} {vdd} {t_off} {vdd} {t_off+1u} 0)
rtest TESTS TEST 1k
vtrim5 TRIM5 0 0
vtrim4 TRIM4 0 0
vtrim3 TRIM3 0 0
vtrim2 TRIM2 0 0
vtrim1 TRIM1 0 0
vtrim0 TRIM0 0 0
cload TSD_N 0 2p

x1 VDD 0 EN RSEL TEST TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TSD_N tsd_top

* node sets on the named nodes of the macro, near the temperature t_ns and the state (ns_rs,
* ns_hot) where an operating point is sought, which every analysis sets before its reset
* (benches/running_point.py, doc/design_notes.rst "Fresh operating points")
.include benches/running_point.inc

* the Sparse solver in place of the configuration's KLU: with KLU every fresh operating point of
* this circuit starts on a singular matrix (node x1.xcore.rsn[1]) and leans on gmin stepping,
* which failed outright at some temperatures of some samples (104 C, tt, mismatch sample 3);
* Sparse converged there, and ran a 41-point sweep in 10 s against KLU's 14 s
.option sparse

.control
let supply = @vdd[dc]
set supply = "$&supply"
let half = supply / 2
set half = "$&half"

* the trip and the release at RSEL low, with EN high: rising in 1 C steps from 80 C, below the
* release, and falling in 0.5 C steps from 3 C above the trip to 24 C below it, since the pulse
* sits only about 1 C above the release. each sweep starts from a reset circuit, and both ends
* of each must be on the running bias
set from = 80
set to = 145
foreach rising 1 0
  if $rising = 1
    alterparam t_ns = $from
    alterparam ns_hot = 0
  else
    alterparam t_ns = $top
    alterparam ns_hot = 1
  end
  reset
  option rshunt=1e11
  alter ven_dc dc = $supply
  save v(tsd_n) v(x1.e2)
  if $rising = 1
    dc temp $from $to 1
    meas dc trip find v(temp-sweep) when v(tsd_n)=$half fall=1
    set trip = "$&trip"
    let value = floor(trip) + 3
    set top = "$&value"
    let value = floor(trip) - 24
    set bottom = "$&value"
    let hot_end = v(x1.e2)[65] / (3.0403e-4 * ($to + 273.15))
    let cold_end = v(x1.e2)[0] / (3.0403e-4 * ($from + 273.15))
  else
    dc temp $top $bottom -0.5
    meas dc release find v(temp-sweep) when v(tsd_n)=$half rise=1
    set release = "$&release"
    let hot_end = v(x1.e2)[0] / (3.0403e-4 * ($top + 273.15))
    let cold_end = v(x1.e2)[54] / (3.0403e-4 * ($bottom + 273.15))
  end
  let ends = hot_end gt 0.95 & hot_end lt 1.2 & cold_end gt 0.95 & cold_end lt 1.2
  set swept_{$rising} = "$&ends"
end
let band = $trip - 15
set band = "$&band"
let band_margin = $band - $release
let inside = band_margin gt 0.5
set inside = "$&inside"
echo "rsel low: trip $trip C, release $release C, test pulse at $band C"
echo "band_margin_c = $&band_margin"

* the three transients; TEST must pull TSD_N low in each and leave it high after the hold
set falls = 1
set releases = 1
set band_ok = 0
set slowest = 0
foreach die 27 -40 $band
  alterparam t_ns = $die
  reset
* TEST and EN edges stall the transient at the default truncation tolerance
  option trtol=1
  option rshunt=1e11
  option temp = $die
  save v(tsd_n) v(x1.e2) v(vdd)
  tran 0.1u $&stop_s 0 50n
  let high = v(tsd_n) gt $half
  meas tran ready find v(tsd_n) at=$&before_s
  meas tran e2 find v(x1.e2) at=$&before_s
  meas tran tested find v(tsd_n) at=$&tested_s
  meas tran e2_tested find v(x1.e2) at=$&tested_s
  meas tran final find v(tsd_n) at=$&after_s
  meas tran quiet min v(tsd_n) from=$&quiet_s to=$&after_s
  meas tran held integ high from=$&test_s to=$&tested_s
  let reference = 1.018 * 1.380649e-23 * ($die + 273.15) / 1.602176634e-19 * ln(32)
  let running = abs(e2 / reference - 1) lt 0.2 & abs(e2_tested / reference - 1) lt 0.2
  let fell = ready gt 0.9 * supply & tested lt 0.1 * supply & running
  let rose = final gt 0.9 * supply & quiet gt 0.9 * supply
  let fall_us = held * 1e6
  echo "die $die C: tsd_n $&ready V before test, $&tested V with test, $&final V after, lowest $&quiet V after the hold, low $&fall_us us after test rose"
  if fall_us gt $slowest
    set slowest = "$&fall_us"
  end
  if $die = $band
    let band_ok = fell & rose & $inside & $swept_1 & $swept_0
    set band_ok = "$&band_ok"
  else
    let falls = $falls & fell
    set falls = "$&falls"
    let releases = $releases & rose
    set releases = "$&releases"
  end
end
echo "test_falls_ok = $falls"
echo "test_release_ok = $releases"
echo "test_band_ok = $band_ok"
echo "test_fall_us = $slowest"
.endc
.end
