* false_state: the core started from a false state at about half of nominal current
.include ../spice/eb_analog.spice
.param vdd=1.8

* supply already up; the second run starts with the diodes off, both core nodes
* at half of their nominal voltage and the gates 55 mV above nominal (about half
* the current), which the first run measures
.param vgh=0 vah=0
vsup vsrc 0 {vdd}
rsup vsrc vdd 1

xdut vdd 0 ibias0 ibias1 ibias2 ibias3 atest sel0 sel1 sel2 sel3 sel4 ok pd eb_analog

.include outputs.spice
.include taps_off.spice
.include pd_low.spice

.ic v(xdut.vg)={vgh} v(xdut.xcore.va)={vah} v(xdut.xcore.vb)={vah}

.control
tran 50n 40u
meas tran vgn avg v(xdut.vg) from=30u to=40u
meas tran van avg v(xdut.xcore.va) from=30u to=40u
let vgh = vgn + 0.055
let vah = van / 2
alterparam vgh = $&vgh
alterparam vah = $&vah
reset
tran 50n 60u
meas tran s0 find i(vl0) at=0
meas tran f0 avg i(vl0) from=50u to=60u
meas tran f1 avg i(vl1) from=50u to=60u
meas tran f2 avg i(vl2) from=50u to=60u
meas tran f3 avg i(vl3) from=50u to=60u
meas tran va avg v(xdut.xcore.va) from=50u to=60u
meas tran vref avg v(xdut.xcore.vref) from=50u to=60u
meas tran vinj avg v(xdut.xcore.inj) from=50u to=60u
meas tran vg avg v(xdut.vg) from=50u to=60u
meas tran vsupply avg v(vdd) from=50u to=60u
let dev = abs(i(vl0) / f0 - 1)
meas tran a0 when dev = 0.1 cross = last
let finals = vector(4)
let finals[0] = f0
let finals[1] = f1
let finals[2] = f2
let finals[3] = f3
let start_share = s0 / f0
let iout_min_ua = vecmin(finals) * 1e6
let settle_us = a0 * 1e6
* a false state shows as va under the release level, the injector on or the ota at a rail;
* va - vb is left out, since the ota's own offset reaches several mV
let core_ok = (va - vref gt 0.005) & (vinj lt 0.1) & (vg gt 0.1) & (vg lt vsupply - 0.1)
if core_ok = 0
  let iout_min_ua = 0
end
print start_share iout_min_ua settle_us core_ok
.endc
.end
