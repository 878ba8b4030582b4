* op: operating point and supply current of eb_analog, taken from a supply ramp
.include ../spice/eb_analog.spice
.param vdd=1.8

* supply and source impedance
vsup vsrc 0 pwl 0 0 10u {vdd}
rsup vsrc vdd 1

xdut vdd 0 ibias0 ibias1 ibias2 ibias3 atest sel0 sel1 sel2 sel3 sel4 ok pd eb_analog

.include outputs.spice
.include taps_off.spice
.include pd_low.spice

.tran 0.1u 80u

.control
run
meas tran i0 avg i(vl0) from=70u to=80u
meas tran i1 avg i(vl1) from=70u to=80u
meas tran i2 avg i(vl2) from=70u to=80u
meas tran i3 avg i(vl3) from=70u to=80u
meas tran isup avg i(vsup) from=70u to=80u
meas tran va avg v(xdut.xcore.va) from=70u to=80u
meas tran vb avg v(xdut.xcore.vb) from=70u to=80u
meas tran vref avg v(xdut.xcore.vref) from=70u to=80u
meas tran vg avg v(xdut.vg) from=70u to=80u
meas tran vtail avg v(xdut.xcore.tail) from=70u to=80u
meas tran vcas avg v(xdut.xmirror.vcas) from=70u to=80u
meas tran vok avg v(okb) from=70u to=80u
meas tran vinj avg v(xdut.xcore.inj) from=70u to=80u
meas tran vso avg v(xdut.xcore.so) from=70u to=80u
meas tran vsupply avg v(vdd) from=70u to=80u

let outs = vector(4)
let outs[0] = i0
let outs[1] = i1
let outs[2] = i2
let outs[3] = i3
let iout_min_ua = vecmin(outs) * 1e6
let iout_max_ua = vecmax(outs) * 1e6
let idd_ua = -isup * 1e6
let vg_headroom_mv = (vg - vtail) * 1000
let vcas_v = vcas
let release_mv = (va - vref) * 1000
let inj_mv = vinj * 1000
let so_v = vso

* a false state shows as va under the release level, the injector on or the ota at a rail;
* va - vb is left out, since the ota's own offset reaches several mV
let core_ok = (va - vref gt 0.005) & (vinj lt 0.1) & (vg gt 0.1) & (vg lt vsupply - 0.1) & (iout_min_ua gt 0.3)
if core_ok = 0
  let iout_min_ua = 0
end
let bias_ok = vok gt 1.2

print iout_min_ua iout_max_ua idd_ua vg_headroom_mv vcas_v release_mv inj_mv so_v core_ok bias_ok
.endc
.end
