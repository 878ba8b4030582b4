* ptat_off: the PTAT tap and the core both started from their zero states with the supply up
.include ../spice/eb_analog.spice
.param vdd=1.8

* the tap's gate at the supply and its nodes at zero give the OTA of the core no tail; the
* core's gates are at the supply as well, so neither block carries current at the start
vsup vsrc 0 {vdd}
rsup vsrc vdd 1

xdut vdd 0 ibias0 ibias1 ibias2 ibias3 atest sel0 sel1 sel2 sel3 sel4 ok pd eb_analog

.include outputs.spice
.include taps_off.spice
.include pd_low.spice

.ic v(xdut.pg)={vdd} v(xdut.xptat.a)=0 v(xdut.xptat.b)=0 v(xdut.xptat.e8)=0
+ v(xdut.itail)=0 v(xdut.vg)={vdd} v(xdut.xcore.va)=0 v(xdut.xcore.vb)=0

.tran 50n 80u

.control
run
meas tran f0 avg i(vl0) from=70u to=80u
meas tran f1 avg i(vl1) from=70u to=80u
meas tran f2 avg i(vl2) from=70u to=80u
meas tran f3 avg i(vl3) from=70u to=80u
meas tran va avg v(xdut.xcore.va) from=70u to=80u
meas tran vref avg v(xdut.xcore.vref) from=70u to=80u
meas tran vinj avg v(xdut.xcore.inj) from=70u to=80u
meas tran vg avg v(xdut.vg) from=70u to=80u
meas tran pg avg v(xdut.pg) from=70u to=80u
meas tran vsupply avg v(vdd) from=70u to=80u
meas tran a0 when i(vl0)=0.9*f0 cross=last
let finals = vector(4)
let finals[0] = f0
let finals[1] = f1
let finals[2] = f2
let finals[3] = f3
let iout_min_ua = vecmin(finals) * 1e6
let iout_max_ua = vecmax(finals) * 1e6
let t90_us = a0 * 1e6
* the tap is running when its gate has left the rail; the core as in the other benches
let ptat_ok = vsupply - pg gt 0.3
let core_ok = (va - vref gt 0.005) & (vinj lt 0.05) & (vg gt 0.1) & (vg lt vsupply - 0.1) & ptat_ok
if core_ok = 0
  let iout_min_ua = 0
end
print iout_min_ua iout_max_ua t90_us ptat_ok core_ok
.endc
.end
