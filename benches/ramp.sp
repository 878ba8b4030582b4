* ramp: supply from zero in ramp_us, or a power cycle after a 1 ms ramp; outputs and BIAS_OK against time
.include ../spice/eb_analog.spice
.param vdd=1.8
.param ramp_us=1000
.param cycle=0

* the cycle falls at 1 V/ms to zero, stays there 0.2 ms and rises again at 1 V/ms
.param t_top={ramp_us * 1u}
.param t_fall={t_top + 0.3m + (1 - cycle) * 1}
.param t_zero={t_fall + vdd * 1m}
.param t_back={t_zero + 0.2m}
.param t_up={t_back + vdd * 1m}
.param t_end={cycle * (t_up + 0.3m) + (1 - cycle) * (t_top + max(200u, 0.1 * t_top))}
vsup vsrc 0 pwl 0 0 {t_top} {vdd} {t_fall} {vdd} {t_zero} 0 {t_back} 0 {t_up} {vdd} {t_up + 1} {vdd}
rsup vsrc vdd 1

xdut vdd 0 ibias0 ibias1 ibias2 ibias3 atest sel0 sel1 sel2 sel3 sel4 ok pd eb_analog

.include outputs.spice
.include taps_off.spice
.include pd_low.spice

* the ramp's length, as a node voltage that the control block can read
vttop ttop 0 {t_top}

.tran {t_end / 5000} {t_end}

.control
run
let ramp_len = v(ttop)[0]
let t_end = time[length(time) - 1]
let t_final = t_end - 50u
meas tran f0 avg i(vl0) from=t_final to=t_end
meas tran f1 avg i(vl1) from=t_final to=t_end
meas tran f2 avg i(vl2) from=t_final to=t_end
meas tran f3 avg i(vl3) from=t_final to=t_end

* shares of final, the greatest and the least output at each step
let share0 = i(vl0) / f0
let share1 = i(vl1) / f1
let share2 = i(vl2) / f2
let share3 = i(vl3) / f3
let most = share0
let most = share1 * (share1 gt most) + most * (share1 le most)
let most = share2 * (share2 gt most) + most * (share2 le most)
let most = share3 * (share3 gt most) + most * (share3 le most)
let least = share0
let least = share1 * (share1 lt least) + least * (share1 ge least)
let least = share2 * (share2 lt least) + least * (share2 ge least)
let least = share3 * (share3 lt least) + least * (share3 ge least)
let ok_high = v(okb) gt v(vdd) / 2

* time sums over the solver's own steps
let last = length(time) - 1
let step = time[1,last] - time[0,last - 1]
let over = most gt 1.25
let under = least lt 0.6
let ok_over_high_us = mean(step * over[1,last] * ok_high[1,last]) * last * 1e6
let over_us = mean(step * over[1,last]) * last * 1e6
let under_us = mean(step * under[1,last]) * last * 1e6
let overshoot_pct = vecmax(most) * 100
print overshoot_pct ok_over_high_us over_us under_us

* the release is SO leaving the supply (its last fall through 90% of the supply as it stands), and
* the injector is off once INJ falls through half of it; a missing crossing voids the run rather
* than reading as no lag. On the 10 us ramp SO never comes within 10% of the supply before the
* release, so the lag is taken on ramps of 100 us and longer only.
if ramp_len ge 1e-4
  let so_over = v(xdut.xcore.so) - 0.9 * v(vdd)
  let inj_over = v(xdut.xcore.inj) - v(vdd) / 2
  meas tran t_so_fall when so_over = 0 fall = last
  meas tran t_inj_fall when inj_over = 0 fall = last
  let inj_lag_us = (t_inj_fall - t_so_fall) * 1e6
  print inj_lag_us
end
.endc
.end
