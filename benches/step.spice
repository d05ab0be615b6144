supply step on TSD_N around the trip and the release
.include netlist/tsd_top.spice

.param rsel_high=0 en_start=0 hot_ic=0 first_edge=26u hold=3u

* the tripped runs start from an operating point with HOT held high, released at t=0. inside
* the hysteresis band that is the state of a die cooling from above the trip
.ic v(x1.xcore.hot)={hot_ic*vdd}

* supply step to vdd_alt and back with 1 ns edges, EN and RSEL following the supply
vdd VDD 0 pwl(0 {vdd} {first_edge} {vdd} {first_edge+1n} {vdd_alt}
+ {first_edge+hold} {vdd_alt} {first_edge+hold+1n} {vdd})
ven EN_DRV 0 pwl(0 {en_start*vdd} 1u {en_start*vdd} 1.01u {vdd} {first_edge} {vdd}
+ {first_edge+1n} {vdd_alt} {first_edge+hold} {vdd_alt} {first_edge+hold+1n} {vdd})
ren EN_DRV EN 1k
vrsel RSEL_DRV 0 pwl(0 {rsel_high*vdd} {first_edge} {rsel_high*vdd} {first_edge+1n} {rsel_high*vdd_alt}
+ {first_edge+hold} {rsel_high*vdd_alt} {first_edge+hold+1n} {rsel_high*vdd})
rrsel RSEL_DRV RSEL 1k

x1 VDD 0 EN RSEL 0 0 0 0 0 0 0 TSD_N tsd_top
cload TSD_N 0 2p

* node sets on the named nodes of the macro, near the temperature t_ns and the state (ns_rs,
* ns_hot, and ns_on = 0 for the runs that start with EN low) where an operating point is sought,
* which every analysis sets before its reset (benches/running_point.py, doc/design_notes.rst
* "Fresh operating points"), and Sparse in place of the configuration's KLU, as in bench sweep
.include benches/running_point.inc
.option sparse

.control
set wr_singlescale
set wr_vecnames

foreach r 0 1
  alterparam rsel_high=$r
  alterparam ns_rs=$r
  alterparam en_start=1
  alterparam hot_ic=0
  alterparam ns_on=1

* trip and release at this corner, each from a sweep on bench sweep's coarse grid, -40 C plus
* steps of 2.5 C, which keeps its points as far from the folds of the hysteresis as that
* bench's: on a 1 C grid the point 129 C, 0.15 C above the release at tt and RSEL high, failed
* every fallback of ngspice. the rising sweep starts below the lowest release that the rows
* allow (the trip's lower limit less 25 C) and ends above the trip's upper limit; the falling
* one runs from 165 C, where only the tripped state exists, to below that release. a sweep that
* lands off the running bias or stops short is run again on a shifted grid, as in bench sweep
  if $r = 1
    set up_start = 110
    set up_stop = 160
    set down_stop = 105
  else
    set up_start = 90
    set up_stop = 140
    set down_stop = 85
  end
  foreach rising 1 0
    if $rising = 1
      set start = $up_start
      set stop = $up_stop
      set signed_step = 2.5
      set name = step_up_r$r
    else
      set start = 165
      set stop = $down_stop
      set signed_step = -2.5
      set name = step_down_r$r
    end
    let tripped = 1 - $rising
    set tripped = "$&tripped"
    set good = 0
    foreach scale 1 0.9 1.1 0.8
      alterparam t_ns = $start
      alterparam ns_hot = $tripped
      reset
* solver options as in bench sweep
      option rshunt=1e11 noopiter itl2=100
      save v(vdd) v(tsd_n) v(x1.e2)
      let grid = $signed_step * $scale
      set grid = "$&grid"
      dc temp $start $stop $grid
      let first = v(x1.e2)[0] / (3.0403e-4 * ($start + 273.15))
      let reached = length(v(tsd_n)) ge floor(abs($stop - $start) / abs($grid) + 1e-6) + 1
      if first > 0.95 & first < 1.2 & reached
        set good = 1
        break
      end
    end
    if $good = 0
      echo "step: the sweep $name never ran whole from the running bias"
      quit 1
    end
    wrdata $name v(vdd) v(tsd_n)
    let half = v(vdd)[0]/2
    if $rising = 1
      meas dc step_trip{$r}_c when v(tsd_n)=$&half fall=1
      let value = step_trip{$r}_c
      set trip_now = "$&value"
    else
      meas dc step_release{$r}_c when v(tsd_n)=$&half rise=1
      let value = step_release{$r}_c
      set release_now = "$&value"
    end
  end
  let temp_released = $trip_now - 10
  let temp_tripped = $trip_now + 10
  let temp_band = $release_now + 10
  set temp_released = "$&temp_released"
  set temp_tripped = "$&temp_tripped"
  set temp_band = "$&temp_band"

  * released below the trip, EN raised at 1 us; the power-up hold lasts up to about 17 us
  alterparam en_start=0
  alterparam ns_on=0
  alterparam ns_hot=0
  alterparam hot_ic=0
  alterparam first_edge=26u
  alterparam t_ns=$temp_released
  reset
  option noinit
  option temp=$temp_released
  save v(vdd) v(tsd_n) v(x1.xcore.hot) v(x1.xcore.dh) v(x1.e2) v(x1.xbias.vbn) v(x1.xbias.c2) v(x1.xcore.va) v(x1.xcore.hold)
  tran 10n 32u 0 20n
  let temp_c = v(vdd)*0 + $temp_released
  wrdata step_released_r$r temp_c v(vdd) v(tsd_n) v(x1.xcore.hot) v(x1.xcore.dh) v(x1.e2) v(x1.xbias.vbn) v(x1.xbias.c2) v(x1.xcore.va) v(x1.xcore.hold)

  * tripped above the trip
  alterparam en_start=1
  alterparam ns_on=1
  alterparam ns_hot=1
  alterparam hot_ic=1
  alterparam first_edge=4u
  alterparam t_ns=$temp_tripped
  reset
  option noinit
  option temp=$temp_tripped
  save v(vdd) v(tsd_n) v(x1.xcore.hot) v(x1.xcore.dh) v(x1.e2) v(x1.xbias.vbn) v(x1.xbias.c2) v(x1.xcore.va) v(x1.xcore.hold)
  tran 10n 10u 0 20n
  let temp_c = v(vdd)*0 + $temp_tripped
  wrdata step_tripped_r$r temp_c v(vdd) v(tsd_n) v(x1.xcore.hot) v(x1.xcore.dh) v(x1.e2) v(x1.xbias.vbn) v(x1.xbias.c2) v(x1.xcore.va) v(x1.xcore.hold)

  * tripped inside the band, 10 C above the release
  alterparam t_ns=$temp_band
  reset
  option noinit
  option temp=$temp_band
  save v(vdd) v(tsd_n) v(x1.xcore.hot) v(x1.xcore.dh) v(x1.e2) v(x1.xbias.vbn) v(x1.xbias.c2) v(x1.xcore.va) v(x1.xcore.hold)
  tran 10n 10u 0 20n
  let temp_c = v(vdd)*0 + $temp_band
  wrdata step_band_r$r temp_c v(vdd) v(tsd_n) v(x1.xcore.hot) v(x1.xcore.dh) v(x1.e2) v(x1.xbias.vbn) v(x1.xbias.c2) v(x1.xcore.va) v(x1.xcore.hold)
end
.endc
.end
