* mc: one mismatch sample, started by a supply ramp from 0 to vdd in 10 us
.include ../spice/eb_analog.spice
.param vdd=1.6

vsup vsrc 0 pwl 0 0 10u {vdd}
rsup vsrc vdd 1

xdut vdd 0 ibias0 ibias1 ibias2 ibias3 atest sel0 sel1 sel2 sel3 sel4 ok pd eb_analog

.include outputs.spice
.include taps_off.spice
.include pd_low.spice

* r1 again, three units and the 14 um piece at 1 uA, for its value at this corner and temperature
ir1 0 rr0 dc 1u
xr1a rr0 rr1 0 res_xhigh_po_tc w=1.41 l=116.25
xr1b rr1 rr2 0 res_xhigh_po_tc w=1.41 l=116.25
xr1c rr2 rr3 0 res_xhigh_po_tc w=1.41 l=116.25
xr1d rr3 0 0 res_xhigh_po_tc w=1.41 l=14
bvt vt 0 v = 8.617333e-5 * (temper + 273.15)

.save i(vl0) i(vl1) i(vl2) i(vl3) v(okb) v(xdut.xcore.va) v(xdut.xcore.vb) v(xdut.xcore.vref)
.save v(xdut.xcore.q8) v(rr0) v(vt)
.tran 50n 80u

.control
run
meas tran f0 avg i(vl0) from=70u to=80u
meas tran f1 avg i(vl1) from=70u to=80u
meas tran f2 avg i(vl2) from=70u to=80u
meas tran f3 avg i(vl3) from=70u to=80u

* last crossing of 90% of final
meas tran a0 when i(vl0)=0.9*f0 cross=last
meas tran a1 when i(vl1)=0.9*f1 cross=last
meas tran a2 when i(vl2)=0.9*f2 cross=last
meas tran a3 when i(vl3)=0.9*f3 cross=last
meas tran va avg v(xdut.xcore.va) from=70u to=80u
meas tran vref avg v(xdut.xcore.vref) from=70u to=80u
meas tran vb avg v(xdut.xcore.vb) from=70u to=80u
meas tran vq8 avg v(xdut.xcore.q8) from=70u to=80u
meas tran vr1 avg v(rr0) from=70u to=80u
meas tran vt avg v(vt) from=70u to=80u

let last90 = vector(4)
let last90[0] = a0
let last90[1] = a1
let last90[2] = a2
let last90[3] = a3
let finals = vector(4)
let finals[0] = f0
let finals[1] = f1
let finals[2] = f2
let finals[3] = f3
let t90_us = (vecmax(last90) - 10u) * 1e6
let iout_min_ua = vecmin(finals) * 1e6
let iout_max_ua = vecmax(finals) * 1e6
let pair_pct = (f0 - f1) / mean(finals) * 100
* diode currents from node voltages, since the extraction renumbers the devices:
* i8 through r1, and va - v(q8) = vt ln(8 i1 / i8) for the 1:8 pair
let i8 = (vb - vq8) / (vr1 / 1u)
let i1 = i8 / 8 * exp((va - vq8) / vt)
let diode_na = i1 * 1e9
let release_mv = (va - vref) * 1000
print t90_us iout_min_ua iout_max_ua pair_pct diode_na release_mv
.endc
.end
