whole-macro temperature sweep, both range settings, up and down
.include netlist/tsd_top.spice

vdd VDD 0 {vdd}
ven ENS 0 {vdd}
ren ENS EN 1k
vrsel RSELS 0 0
rrsel RSELS RSEL 1k
cload TSD_N 0 2p
x1 VDD 0 EN RSEL 0 0 0 0 0 0 0 TSD_N tsd_top

* start every operating point near the running bias; the post script checks that it got there
* node sets on the named nodes of the macro, near the temperature t_ns and the state (ns_rs,
* ns_hot) where an operating point is sought, which every analysis sets before its reset
* (benches/running_point.py, doc/design_notes.rst "Fresh operating points"), and Sparse in place
* of the configuration's KLU: with KLU and fewer node sets, fresh operating points and the
* release jumps failed on this circuit in some mismatch samples
.include benches/running_point.inc
.option sparse

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
* 100 Gohm from every node keeps the string's nodes out of singular pivots and lets Newton
* cross the jumps of the hysteresis, 36 pA at most
* noopiter itl2=100: a point that Newton does not reach in 100 iterations from its neighbour, or
* from its node sets, goes straight to gmin stepping. at the jumps of the hysteresis, and near
* -40 C, 500 iterations from the neighbour and the plain first pass of a fresh operating point
* never converged and took over half of each run (doc/design_notes.rst, "Sweep run time")
option rshunt=1e11 noopiter itl2=100

* running operating points, each from a plain .op up to 125 C
* a fresh operating point at 165 C, beyond the npn13G2 card's range, can fail to converge, so
* that one is reached from 125 C
* each from a reset circuit with the node sets at its temperature
alterparam t_ns = 125
reset
option numdgt=8
option rshunt=1e11 noopiter itl2=100
dc temp 125 165 40
wrdata anchor_165.txt v(x1.e2) v(x1.xcore.va) v(vdd)
foreach t -40 30 85 125
  alterparam t_ns = $t
  reset
  option numdgt=8
  option rshunt=1e11 noopiter itl2=100
  option temp=$t
  op
  wrdata anchor_{$t}.txt v(x1.e2) v(x1.xcore.va) v(vdd)
end
let half = v(vdd)/2
set supply = "$&v(vdd)"
set half = "$&half"

foreach setting 0 1
  if $setting = 1
    alter vrsel dc = $supply
  end
  set up_start = -40
  set up_stop = 165
  set down_start = 165
  set down_stop = -40
  foreach fine 0 1
    if $fine = 0
      set kind = coarse
      set step = 2.5
    else
      set kind = fine
      set step = 0.2
    end
    foreach rising 1 0
      if $rising = 1
        set direction = up
        set start = $up_start
        set stop = $up_stop
        set signed_step = $step
      else
        set direction = down
        set start = $down_start
        set stop = $down_stop
        set signed_step = -$step
      end

* each sweep starts from a reset circuit with node sets at its first temperature. a fresh
* operating point can land off the running bias, and a sweep can stop at a jump of the
* hysteresis: retry from the 27 C solution on a shifted grid
      alterparam t_ns = $start
      alterparam ns_rs = $setting
      let tripped = 1 - $rising
      alterparam ns_hot = $&tripped
      reset
      option numdgt=8
      option rshunt=1e11 noopiter itl2=100
      if $setting = 1
        alter vrsel dc = $supply
      end
      set good = 0
      foreach scale 1 0.9 1.1 0.8
        let grid = $signed_step * $scale
        set grid = "$&grid"
        dc temp $start $stop $grid
        let first = v(x1.e2)[0] / (3.0403e-4 * ($start + 273.15))
        let reached = length(v(tsd_n)) ge floor(abs($stop - $start) / abs($grid) + 1e-6) + 1
        if first > 0.95 & first < 1.2 & reached
          set good = 1
          break
        end
        option temp=27
        op
      end
      if $good = 0
        echo "sweep: the $kind $direction sweep never ran whole from the running bias"
        quit 1
      end
      wrdata {$kind}_{$direction}_{$setting}.txt v(tsd_n) v(x1.xcore.hot) v(x1.e2) v(x1.xcore.vb) v(x1.xcore.va) v(vdd)

      if $fine = 0
        if $rising = 1
          meas dc trip find v(temp-sweep) when v(tsd_n)=$half fall=1
          let value = floor(trip) + 5
          set up_stop_fine = "$&value"
          let value = floor(trip) + 7
          set down_start_fine = "$&value"
        else
          meas dc release find v(temp-sweep) when v(tsd_n)=$half rise=1
          let value = floor(release) - 6
          set up_start_fine = "$&value"
          let value = floor(release) - 5
          set down_stop_fine = "$&value"
        end
      end
    end
* fine sweeps start outside the band, where only one state exists, and end 5 C past the coarse
* edge: a coarse sweep can jump a grid step early, as a Newton pass from the junctions' start
* did at 122.5 C in mismatch sample 18 (doc/design_notes.rst, "Sweep run time")
    set up_start = $up_start_fine
    set up_stop = $up_stop_fine
    set down_start = $down_start_fine
    set down_stop = $down_stop_fine
  end
end
.endc
.end
