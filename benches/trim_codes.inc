.include netlist/tsd_top.spice

* each code gets a rising .dc temp sweep from below its release, in 2 C steps. its trip is where
* v(inp) - v(va) rises through zero in the released state (meas.trim_steps), which the comparator
* follows to a few hundredths of a degree. the first sweep, code 0 at RSEL low, runs through the
* trip and places the others (RSEL high moves the trip up by about 20 C); each of those ends 1 C
* short of its expected trip, and its zero is found on a parabola through its last three points,
* because the jump of the hysteresis costs a sweep a second fresh operating point. the including
* deck sets the list of codes, code 0 first. stepping through the codes within one sweep failed:
* Newton did not follow the switching TRIM buffers, and the fresh operating points it fell back
* on landed tripped inside the hysteresis band
vdd VDD 0 {vdd}
ven ENS 0 {vdd}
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
* ns_hot) where an operating point is sought, which every analysis sets before its reset
* (benches/running_point.py, doc/design_notes.rst "Fresh operating points")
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

foreach setting 0 1
  if $setting = 1
    set rsel = $supply
  else
    set rsel = 0
  end
  foreach code $codes
    set locating = 0
    if $setting = 0
      if $code = 0
        set locating = 1
      end
    end
    if $locating = 1
* 80 to 146 C: the untrimmed trip at RSEL low may lie anywhere from 117 to 133 C
      set from = 80
      set to = 146
    else
* about 0.34 C (RSEL low) or 0.27 C (RSEL high) a code; the grid ends 1 C short of the expected
* trip and starts 26 C below that, below the release
      let value = $center + 20 * $setting + (0.34 - 0.07 * $setting) * $code - 1
      set to = "$&value"
      let value = value - 26
      set from = "$&value"
    end
    alterparam t_ns = $from
    alterparam ns_rs = $setting
    alterparam ns_hot = 0
    reset
    option numdgt=8
* 100 Gohm from every node lets Newton cross the jumps of the hysteresis, and noopiter itl2=100
* sends a point that Newton does not reach at once to gmin stepping (trip_sweeps.inc)
    option rshunt=1e11 noopiter itl2=100
    alter vrsel dc = $rsel
    let word = $code + 64 * ($code lt 0)
    foreach bit 0 1 2 3 4 5
      let level = (floor(word / 2^$bit) - 2 * floor(word / 2^($bit + 1))) * $supply
      alter vtrim{$bit} dc = $&level
    end
    save v(tsd_n) v(x1.xcore.hot) v(x1.e2) v(x1.xcore.vb) v(x1.xcore.inp) v(x1.xcore.va) v(vdd)
    dc temp $from $to 2
    let first = v(x1.e2)[0] / (3.0403e-4 * ($from + 273.15))
    if first > 0.95 & first < 1.2
      wrdata code_{$setting}_{$code}.txt v(tsd_n) v(x1.xcore.hot) v(x1.e2) v(x1.xcore.vb) v(x1.xcore.inp) v(x1.xcore.va) v(vdd)
    else
      echo "trim_steps: no running bias at the start of the sweep of code $code, setting $setting"
      quit 1
    end
    rusage time
    if $locating = 1
* the first rise of v(inp) - v(va) through zero: in the released state, or at the jump where the
* comparator flips a little before it
      meas dc located find v(temp-sweep) when v(x1.xcore.inp)=v(x1.xcore.va) rise=1
      set center = "$&located"
    end
  end
end
.endc
