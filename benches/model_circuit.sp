* model_circuit: the transistors against temperature, each output into 0.5 V through 10 kohm
* As benches/tempco.sp: every point starts from a supply ramp, and a point where the core is not
* at its operating point is printed as off, which scripts/model.tcl takes as a failed bench.
.include ../spice/eb_analog.spice
* vdd is the corner's, from the header that scripts/model.tcl includes

vsup vsrc 0 pwl 0 0 10u {vdd}
rsup vsrc vdd 1

xdut vdd 0 ibias0 ibias1 ibias2 ibias3 atest sel0 sel1 sel2 sel3 sel4 ok pd eb_analog

.include outputs.spice
.include taps_off.spice
.include pd_low.spice

.control
foreach t 27 -40 -35 -30 -25 -20 -15 -10 -5 0 5 10 15 20 25 30 35 40 45 50 55 60 65 70 75 80 85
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
  * a false state shows as va under the release level, the injector on or the ota at a rail
  let ok = (va - vref gt 0.005) & (vinj lt 0.1) & (vg gt 0.1) & (vg lt vsupply - 0.1) & (i0 gt 0.3u) & (i1 gt 0.3u) & (i2 gt 0.3u) & (i3 gt 0.3u)
  * va - vb, the OTA's offset, is only printed
  let vab = va - vb
  echo "circuit $t $&ok"
  print i0 i1 i2 i3 vab
end
.endc
.end
