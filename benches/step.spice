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

* the bias core's running point near the temperature t_ns where a sweep starts, as in bench
* trim, or its stopped state for the runs that start with EN low, and Sparse in place of KLU:
* with KLU and without node sets, fresh operating points and the release jumps failed on this
* circuit
.param t_ns=27
.nodeset v(x1.vpb)={vdd-en_start*(0.900-0.31m*(t_ns-80))} v(x1.vpc)={en_start*(vdd-1.255-0.83m*(t_ns-80))}
+ v(x1.x1)={en_start*(1.367-2.33m*(t_ns-80))} v(x1.xbias.vbn)={en_start*(0.571-1.44m*(t_ns-80))}
+ v(x1.xbias.vnb)={en_start*(0.683-0.5m*(t_ns-80))} v(x1.xbias.c2)={en_start*(0.575-1.43m*(t_ns-80))}
+ v(x1.e2)={en_start*3.09e-4*(t_ns+273.15)} v(x1.startup)={en_start*0.015}
.option sparse

.control
set wr_singlescale
set wr_vecnames

foreach r 0 1
  alterparam rsel_high=$r
  alterparam en_start=1
  alterparam hot_ic=0
  reset

  * trip and release from continued sweeps, each from a reset circuit. the falling sweep starts
  * at 150 C: a fresh operating point at 165 C, tripped, failed on this circuit
  alterparam t_ns=-40
  reset
  * rshunt lets Newton cross the jump at the release
  option rshunt=1e11
  save v(vdd) v(tsd_n)
  dc temp -40 165 1
  wrdata step_up_r$r v(vdd) v(tsd_n)
  let half = v(vdd)[0]/2
  meas dc step_trip{$r}_c when v(tsd_n)=$&half fall=1
  let temp_released = step_trip{$r}_c - 10
  let temp_tripped = step_trip{$r}_c + 10
  set temp_released = "$&temp_released"
  set temp_tripped = "$&temp_tripped"

  alterparam t_ns=150
  reset
  option rshunt=1e11
  save v(vdd) v(tsd_n)
  dc temp 150 -40 -1
  wrdata step_down_r$r v(vdd) v(tsd_n)
  let half = v(vdd)[0]/2
  meas dc step_release{$r}_c when v(tsd_n)=$&half rise=1
  let temp_band = step_release{$r}_c + 10
  set temp_band = "$&temp_band"

  * released below the trip, EN raised at 1 us; the power-up hold lasts up to about 17 us
  alterparam en_start=0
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
