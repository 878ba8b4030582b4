* brownout: a 10 ms supply ramp, then a dip to 0.8 V for 50 us
.include ../spice/eb_analog.spice
.param vdd=1.8

vsup vsrc 0 pwl 0 0 10m {vdd} 11m {vdd} 11.001m 0.8 11.051m 0.8 11.052m {vdd} 11.2m {vdd}
rsup vsrc vdd 1

xdut vdd 0 ibias0 ibias1 ibias2 ibias3 atest sel0 sel1 sel2 sel3 sel4 ok pd eb_analog

.include outputs.spice
.include taps_off.spice
.include pd_low.spice

.tran 1u 11.2m

.control
run
* after the slow ramp
meas tran s0 avg i(vl0) from=10.9m to=11m
meas tran s1 avg i(vl1) from=10.9m to=11m
meas tran s2 avg i(vl2) from=10.9m to=11m
meas tran s3 avg i(vl3) from=10.9m to=11m
meas tran oks avg v(okb) from=10.9m to=11m
* during the dip, and after it
meas tran dip_avg avg i(vl0) from=11.03m to=11.05m
meas tran f0 avg i(vl0) from=11.15m to=11.2m
meas tran f1 avg i(vl1) from=11.15m to=11.2m
meas tran f2 avg i(vl2) from=11.15m to=11.2m
meas tran f3 avg i(vl3) from=11.15m to=11.2m
meas tran a0 when i(vl0)=0.9*f0 cross=last
meas tran a1 when i(vl1)=0.9*f1 cross=last
meas tran a2 when i(vl2)=0.9*f2 cross=last
meas tran a3 when i(vl3)=0.9*f3 cross=last
let slow = vector(4)
let slow[0] = s0
let slow[1] = s1
let slow[2] = s2
let slow[3] = s3
let last90 = vector(4)
let last90[0] = a0
let last90[1] = a1
let last90[2] = a2
let last90[3] = a3
let iout_slow_ua = vecmin(slow) * 1e6
let ok_slow = oks gt 1.2
let t90_dip_us = (vecmax(last90) - 11.051m) * 1e6
let dip_ua = dip_avg * 1e6
print iout_slow_ua ok_slow dip_ua t90_dip_us
.endc
.end
