* line: each output from 1.6 to 1.98 V at the corner's process and temperature
.include ../spice/eb_analog.spice
.param vdd=1.8 vsup=1.6

vsup vsrc 0 pwl 0 0 10u {vsup}
rsup vsrc vdd 1

xdut vdd 0 ibias0 ibias1 ibias2 ibias3 atest sel0 sel1 sel2 sel3 sel4 ok pd eb_analog

.include outputs.spice
.include taps_off.spice
.include pd_low.spice

.control
set points_off = 0
foreach s 1.6 1.8 1.98
  alterparam vsup = $s
  reset
  * read late: at 85 C the loop of the stacked core pair is still 0.5% off at 50 us
  tran 0.2u 150u
  meas tran i0 avg i(vl0) from=140u to=150u
  meas tran i1 avg i(vl1) from=140u to=150u
  meas tran i2 avg i(vl2) from=140u to=150u
  meas tran i3 avg i(vl3) from=140u to=150u
  meas tran va avg v(xdut.xcore.va) from=140u to=150u
  meas tran vref avg v(xdut.xcore.vref) from=140u to=150u
  meas tran vinj avg v(xdut.xcore.inj) from=140u to=150u
  meas tran vg avg v(xdut.vg) from=140u to=150u
  meas tran vsupply avg v(vdd) from=140u to=150u
  * a false state shows as va under the release level, the injector on or the ota at a rail
  let ok = (va - vref gt 0.005) & (vinj lt 0.1) & (vg gt 0.1) & (vg lt vsupply - 0.1) & (i0 gt 0.3u) & (i1 gt 0.3u) & (i2 gt 0.3u) & (i3 gt 0.3u)
  if ok = 0
    echo "point at $s V: core not at its operating point"
    let off = $points_off + 1
    set points_off = "$&off"
  end
  echo "point $s V: $&i0 $&i1 $&i2 $&i3 A"
end
* tran1 is 1.6 V, tran2 1.8 V, tran3 1.98 V
let moves = vector(4)
let moves[0] = abs(tran3.i0 - tran1.i0) / tran2.i0
let moves[1] = abs(tran3.i1 - tran1.i1) / tran2.i1
let moves[2] = abs(tran3.i2 - tran1.i2) / tran2.i2
let moves[3] = abs(tran3.i3 - tran1.i3) / tran2.i3
let reg_pct = vecmax(moves) * 100
if $points_off gt 0
  let reg_pct = 100
end
let points_off = $points_off
print reg_pct points_off
.endc
.end
