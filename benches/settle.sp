* settle: supply from 0 to vdd in 10 us, time after the ramp until every output stays within 1% and 0.1% of final
.include ../spice/eb_analog.spice
.param vdd=1.8

vsup vsrc 0 pwl 0 0 10u {vdd}
rsup vsrc vdd 1

xdut vdd 0 ibias0 ibias1 ibias2 ibias3 atest sel0 sel1 sel2 sel3 sel4 ok pd eb_analog

.include outputs.spice
.include taps_off.spice
.include pd_low.spice

.tran 0.1u 300u 0 0.1u

.control
run

* final values from the last 20 us
let t_end = time[length(time) - 1]
let t_final = t_end - 20u
meas tran f0 avg i(vl0) from=t_final to=t_end
meas tran f1 avg i(vl1) from=t_final to=t_end
meas tran f2 avg i(vl2) from=t_final to=t_end
meas tran f3 avg i(vl3) from=t_final to=t_end

* the worst output's distance from its final value, at each step
let worst = abs(i(vl0) / f0 - 1)
let away = abs(i(vl1) / f1 - 1)
let worst = away * (away gt worst) + worst * (away le worst)
let away = abs(i(vl2) / f2 - 1)
let worst = away * (away gt worst) + worst * (away le worst)
let away = abs(i(vl3) / f3 - 1)
let worst = away * (away gt worst) + worst * (away le worst)

* last exit from each band, after the ramp's end
meas tran t_1pct when worst = 0.01 cross = last
meas tran t_0p1pct when worst = 0.001 cross = last
let settle_1pct_us = (t_1pct - 10u) * 1e6
let settle_0p1pct_us = (t_0p1pct - 10u) * 1e6
print settle_1pct_us settle_0p1pct_us
.endc
.end
