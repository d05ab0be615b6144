.include netlist/tsd_top.spice

* the die sits half a code step (0.17 C) above 125 C, so the search ends on the code whose trip is
* nearest 125 C: the highest code that reads tripped there. each trial starts with EN low, holds
* it low for 10 us, raises it in 1 us and reads TSD_N 20 us after EN reaches the supply. the
* temperature sweeps run with EN high, set by ven_dc
.param probe=125.17 t_read=31u max_step=50n
.csparam probe_c={probe} read_s={t_read} max_step={max_step}
vdd VDD 0 {vdd}
ven ENS ENDC pwl(0 0 10u 0 11u {vdd})
ven_dc ENDC 0 0
ren ENS EN 1k
vrsel RSELS 0 0
rrsel RSELS RSEL 1k
vtest TEST 0 0
vtrim5 TRIM5 0 0
vtrim4 TRIM4 0 0
vtrim3 TRIM3 0 0
vtrim2 TRIM2 0 0
vtrim1 TRIM1 0 0
vtrim0 TRIM0 0 0
cload TSD_N 0 2p

x1 VDD 0 EN RSEL TEST TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TSD_N tsd_top

* node sets on the named nodes of the macro, near the temperature t_ns and the state (ns_rs,
* ns_hot, ns_on = 0 for the trials' start with EN low) where an operating point is sought, which
* every analysis sets before its reset (benches/running_point.py, doc/design_notes.rst "Fresh
* operating points")
.include benches/running_point.inc

* the Sparse solver in place of the configuration's KLU: with KLU every fresh operating point of
* this circuit starts on a singular matrix (node x1.xcore.rsn[1]) and leans on gmin stepping,
* which failed outright at some temperatures of some samples (104 C, tt, mismatch sample 3);
* Sparse converged there, and ran a 41-point sweep in 10 s against KLU's 14 s
.option sparse

.control
set wr_singlescale
set wr_vecnames
let supply = @vdd[dc]
set supply = "$&supply"
let half = supply / 2
set half = "$&half"

* successive approximation on u = code + 32, which rises with the code: a trial that reads
* tripped (the trip below the die) keeps its bit. every trial starts from a reset circuit: a
* transient leaves state that sends later operating points off the running bias (they read
* V(E2) at 3.7 times its running value), and the sample's mismatch survives the reset
echo "trial code tsd_n vdd e2 temp" > trials.txt
set found = 0
set trial_number = 0
foreach weight 32 16 8 4 2 1
  alterparam t_ns = $&probe_c
  alterparam ns_on = 0
  reset
  option numdgt=8
  option rshunt=1e11
* EN edges stall the transient at the default truncation tolerance
  option trtol=1
  option temp = $&probe_c
  let trial = $found + $weight
  let code = trial - 32
  let word = code + 64 * (code lt 0)
  foreach bit 0 1 2 3 4 5
    let level = (floor(word / 2^$bit) - 2 * floor(word / 2^($bit + 1))) * $supply
    alter vtrim{$bit} dc = $&level
  end
  save v(tsd_n) v(x1.e2) v(vdd)
  tran 0.1u $&read_s 0 $&max_step
  meas tran out find v(tsd_n) at=$&read_s
  meas tran e2 find v(x1.e2) at=$&read_s
  meas tran top find v(vdd) at=$&read_s
  echo "$trial_number $&code $&out $&top $&e2 $&probe_c" >> trials.txt
  echo "trial $trial_number: code $&code reads $&out V"
  rusage time
  if out lt $half
    set found = "$&trial"
  end
  let trial_number = $trial_number + 1
  set trial_number = "$&trial_number"
end

* the trimmed trips, rising, with EN high, each on a 0.1 C sweep from 21 C below the setting's
* target, below the release (about 17 C), to 4 C above it. the sweep starts from a reset
* circuit too; one whose first point lands off the running bias is retried 2 C lower
let code = $found - 32
set code = "$&code"
echo "search: code $code"
foreach setting 0 1
  if $setting = 1
    set rsel = $supply
    set target = 145
  else
    set rsel = 0
    set target = 125
  end
  let value = $target - 21
  set from = "$&value"
  let value = $target + 4
  set to = "$&value"
  set good = 0
  foreach attempt 1 2 3
    alterparam t_ns = $from
    alterparam ns_rs = $setting
    alterparam ns_hot = 0
    alterparam ns_on = 1
    reset
    option numdgt=8
* 100 Gohm from every node lets Newton cross the jumps of the hysteresis, and noopiter itl2=100
* sends a point that Newton does not reach at once to gmin stepping (trip_sweeps.inc)
    option rshunt=1e11 noopiter itl2=100
    let word = $code + 64 * ($code lt 0)
    foreach bit 0 1 2 3 4 5
      let level = (floor(word / 2^$bit) - 2 * floor(word / 2^($bit + 1))) * $supply
      alter vtrim{$bit} dc = $&level
    end
    alter ven_dc dc = $supply
    alter vrsel dc = $rsel
    save v(tsd_n) v(x1.xcore.hot) v(x1.e2) v(x1.xcore.vb) v(vdd)
    dc temp $from $to 0.1
    let first = v(x1.e2)[0] / (3.0403e-4 * ($from + 273.15))
    if first > 0.95 & first < 1.2
      set good = 1
      break
    end
    let value = $from - 2
    set from = "$&value"
  end
  if $good = 0
    echo "trim: no running bias at the start of the sweep at setting $setting"
    quit 1
  end
  wrdata trimmed_{$setting}.txt v(tsd_n) v(x1.xcore.hot) v(x1.e2) v(x1.xcore.vb) v(vdd)
  rusage time
end
.endc
