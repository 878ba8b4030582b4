* tempco: each output against temperature, -40 to 85 C, at the corner's process and supply
.include ../spice/eb_analog.spice
.param vdd=1.8

vsup vsrc 0 pwl 0 0 10u {vdd}
rsup vsrc vdd 1

xdut vdd 0 ibias0 ibias1 ibias2 ibias3 atest sel0 sel1 sel2 sel3 sel4 ok pd eb_analog

.include outputs.spice
.include taps_off.spice
.include pd_low.spice

.control
* each point starts from a supply ramp, so the start-up acts at every temperature
set points_off = 0
set first = 1
foreach t 27 -40 -20 0 50 70 85
  reset
  option temp = $t
  * read late: at 85 C the loop of the stacked core pair is still 0.5% off at 50 us
  tran 0.2u 150u
  meas tran i0 avg i(vl0) from=140u to=150u
  meas tran i1 avg i(vl1) from=140u to=150u
  meas tran i2 avg i(vl2) from=140u to=150u
  meas tran i3 avg i(vl3) from=140u to=150u
  meas tran va avg v(xdut.xcore.va) from=140u to=150u
  meas tran vref avg v(xdut.xcore.vref) from=140u to=150u
  meas tran vb avg v(xdut.xcore.vb) from=140u to=150u
  meas tran vinj avg v(xdut.xcore.inj) from=140u to=150u
  meas tran vg avg v(xdut.vg) from=140u to=150u
  meas tran vsupply avg v(vdd) from=140u to=150u
  * a false state shows as va under the release level, the injector on or the ota at a rail;
  * va - vb is only printed, since the ota's own offset reaches several mV
  let ok = (va - vref gt 0.005) & (vinj lt 0.05) & (vg gt 0.1) & (vg lt vsupply - 0.1) & (i0 gt 0.3u) & (i1 gt 0.3u) & (i2 gt 0.3u) & (i3 gt 0.3u)
  if ok = 0
    echo "point at $t C: core not at its operating point"
    let off = $points_off + 1
    set points_off = "$&off"
  end
  if $first = 1
    set r0 = "$&i0"
    set r1 = "$&i1"
    set r2 = "$&i2"
    set r3 = "$&i3"
    set dmax = 0
    set offmax = 0
    set first = 0
  end
  let moves = vector(4)
  let moves[0] = abs(i0 / $r0 - 1)
  let moves[1] = abs(i1 / $r1 - 1)
  let moves[2] = abs(i2 / $r2 - 1)
  let moves[3] = abs(i3 / $r3 - 1)
  let d = vecmax(moves)
  let offset = abs(va - vb)
  if offset gt $offmax
    set offmax = "$&offset"
  end
  if d gt $dmax
    set dmax = "$&d"
  end
  echo "point $t C: $&i0 $&i1 $&i2 $&i3 A"
end
let drift_pct = $dmax * 100
if $points_off gt 0
  let drift_pct = 100
end
let points_off = $points_off
let offset_mv = $offmax * 1000
print drift_pct points_off offset_mv
.endc
.end
