npn13G2 unit gummel, 5 nA to 1 uA of emitter current, vcb = 0
* the emitter current is taken, so that the collector-substrate leakage at 165 C stays out of it

vbe B 0 0.5
vemitter E 0 0
xq B B E 0 npn13G2 selft=0

.control
foreach t -40 27 125 165
  if $t = -40
    set name = m40
  else
    set name = $t
  end
  option temp=$t
  dc vbe 0.05 0.95 0.002
  let emitter = abs(i(vemitter))
  meas dc vbe_low find v(b) when emitter=5e-9
  meas dc vbe_high find v(b) when emitter=1e-6
  let ideality = (vbe_high - vbe_low) / (8.617333e-5 * ($t + 273.15) * ln(200))
  let low_mv = vbe_low * 1000
  let high_mv = vbe_high * 1000
  echo "vbe_5n_mv_$name = $&low_mv"
  echo "vbe_1u_mv_$name = $&high_mv"
  echo "ideality_$name = $&ideality"
end
.endc
.end
