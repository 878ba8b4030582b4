* dip: a 1 ms supply ramp, then a dip to dip_v for dip_us, BIAS_OK against the outputs
.include ../spice/eb_analog.spice
.param vdd=1.8
.param dip_v=0.9
.param dip_us=50

* the dip starts at 1.2 ms with 1 us edges
.param t_dip=1.2m
.param t_back={dip_us * 1u + t_dip + 1u}
vsup vsrc 0 pwl 0 0 1m {vdd} {t_dip} {vdd} {t_dip + 1u} {dip_v} {t_back} {dip_v} {t_back + 1u} {vdd}
rsup vsrc vdd 1

xdut vdd 0 ibias0 ibias1 ibias2 ibias3 atest sel0 sel1 sel2 sel3 sel4 ok pd eb_analog

.include outputs.spice
.include taps_off.spice
.include pd_low.spice

.tran 0.2u {t_back + 200u}

.control
run
* final: settled before the dip
meas tran f0 avg i(vl0) from=1.1m to=1.2m
meas tran f1 avg i(vl1) from=1.1m to=1.2m
meas tran f2 avg i(vl2) from=1.1m to=1.2m
meas tran f3 avg i(vl3) from=1.1m to=1.2m

* shares of final from the dip's start on
let share0 = i(vl0) / f0
let share1 = i(vl1) / f1
let share2 = i(vl2) / f2
let share3 = i(vl3) / f3
let least = share0
let least = share1 * (share1 lt least) + least * (share1 ge least)
let least = share2 * (share2 lt least) + least * (share2 ge least)
let least = share3 * (share3 lt least) + least * (share3 ge least)
let after = time ge 1.2m
let low = (least lt 0.6) * after
let ok_high = v(okb) gt v(vdd) / 2
let ok_not_low = v(okb) gt v(vdd) / 10

* time sums over the solver's own steps
let last = length(time) - 1
let step = time[1,last] - time[0,last - 1]
let false_ok_us = mean(step * low[1,last] * ok_high[1,last]) * last * 1e6
let ok_not_low_us = mean(step * low[1,last] * ok_not_low[1,last]) * last * 1e6
let low_us = mean(step * low[1,last]) * last * 1e6
let ok_low_us = mean(step * after[1,last] * (1 - ok_high[1,last])) * last * 1e6
let dip_min_pct = 100 * vecmin(least + 10 * (1 - after))
print false_ok_us ok_not_low_us low_us ok_low_us dip_min_pct
.endc
.end
