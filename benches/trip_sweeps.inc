* rising sweeps of the trip benches, from below the release, each point checked by meas.trip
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

* running operating points for the point checks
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
let high_level = 0.7 * v(vdd)
let low_level = 0.3 * v(vdd)
set supply = "$&v(vdd)"
set half = "$&half"
set high_level = "$&high_level"
set low_level = "$&low_level"

* inputs on the rails, then at the level limits when asked: en at 0.7 vdd, rsel at 0.3 or 0.7 vdd
let checking = v(encheck) gt 0.5
set checking = "$&checking"
set en_drive = $supply
foreach low 0 1
  if $low = 1
    if $checking = 0
      break
    end
    alter ven dc = $high_level
    set en_drive = $high_level
    set drive = low
  else
    set drive = high
  end
  foreach setting 0 1
    if $setting = 1
      if $low = 1
        alter vrsel dc = $high_level
        set rsel_drive = $high_level
      else
        alter vrsel dc = $supply
        set rsel_drive = $supply
      end
    else
      if $low = 1
        alter vrsel dc = $low_level
        set rsel_drive = $low_level
      else
        alter vrsel dc = 0
        set rsel_drive = 0
      end
    end
    foreach fine 0 1
      if $fine = 0
        set kind = coarse
        set start = -40
        set stop = 165
        set step = 2.5
      else
        set kind = fine
        set start = $fine_start
        set stop = $fine_stop
        set step = 0.25
      end

* each sweep starts from a reset circuit with node sets at its first temperature, and the
* input levels applied again. a fresh operating point can land off the running bias, and a
* sweep can stop at a jump of the hysteresis: retry from the 27 C solution on a shifted grid
      alterparam t_ns = $start
      alterparam ns_rs = $setting
      alterparam ns_hot = 0
      reset
      option numdgt=8
      option rshunt=1e11 noopiter itl2=100
      alter ven dc = $en_drive
      alter vrsel dc = $rsel_drive
      set good = 0
      foreach scale 1 0.9 1.1 0.8
        let grid = $step * $scale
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
        echo "trip: the $kind sweep never ran whole from the running bias"
        quit 1
      end
      wrdata {$drive}_{$kind}_{$setting}.txt v(tsd_n) v(x1.xcore.hot) v(x1.e2) v(x1.xcore.vb) v(x1.xcore.va) v(vdd)

* the fine sweep starts 27.5 C below the coarse trip, below the release for any hysteresis
* the specification allows, and ends 5 C above it, because a coarse sweep can jump a grid step
* early (doc/design_notes.rst, "Sweep run time")
      if $fine = 0
        meas dc trip find v(temp-sweep) when v(tsd_n)=$half fall=1
        let value = floor(trip) - 27.5
        set fine_start = "$&value"
        let value = floor(trip) + 5
        set fine_stop = "$&value"
      end
    end
  end
end
.endc
