* wake: power-down for pd_us after a 1 ms supply ramp, or held from the start of a 10 us ramp (pd_ramp 1); BIAS_OK and the outputs about it
.include ../spice/eb_analog.spice
.param vdd=1.8
.param pd_us=10
.param pd_ramp=0

* a 1 ms ramp, PD high at 1.2 ms for pd_us; or a 10 us ramp with PD high from zero to 60 us
.param t_top={pd_ramp * 10u + (1 - pd_ramp) * 1m}
.param t_pd={pd_ramp * 11u + (1 - pd_ramp) * 1.2m}
.param pd_time={pd_us * 1u}
.param t_wake={pd_ramp * 60u + (1 - pd_ramp) * (t_pd + pd_time)}
.param t_end={t_wake + 250u}
vsup vsrc 0 pwl 0 0 {t_top} {vdd}
rsup vsrc vdd 1
vpd pdsrc 0 pwl 0 0 {t_top} {pd_ramp * vdd} {t_pd} {pd_ramp * vdd} {t_pd + 10n} {vdd} {t_wake} {vdd} {t_wake + 10n} 0
rpd pdsrc pd 1k

xdut vdd 0 ibias0 ibias1 ibias2 ibias3 atest sel0 sel1 sel2 sel3 sel4 ok pd eb_analog

.include outputs.spice
.include taps_off.spice

* the times and the mode, as node voltages that the control block can read
vtpd tpd 0 {t_pd}
vtwake twake 0 {t_wake}
vpdramp pdramp 0 {pd_ramp}

.tran 0.1u {t_end}

.control
run
let t_pd = v(tpd)[0]
let t_wake = v(twake)[0]
let pd_ramp = v(pdramp)[0]
let t_end = time[length(time) - 1]
let t_final = t_end - 20u
let vdd_final = v(vdd)[length(time) - 1]

* outputs before the power-down, or at the end where PD was high from the start
let t_before = t_pd - 100u
meas tran b0 avg i(vl0) from=t_before to=t_pd
meas tran b1 avg i(vl1) from=t_before to=t_pd
meas tran b2 avg i(vl2) from=t_before to=t_pd
meas tran b3 avg i(vl3) from=t_before to=t_pd
meas tran f0 avg i(vl0) from=t_final to=t_end
meas tran f1 avg i(vl1) from=t_final to=t_end
meas tran f2 avg i(vl2) from=t_final to=t_end
meas tran f3 avg i(vl3) from=t_final to=t_end
if pd_ramp = 1
  let b0 = f0
  let b1 = f1
  let b2 = f2
  let b3 = f3
end

* the least share of the value before, and the greatest of the final value, after PD's fall
let after = time ge t_wake
let least = i(vl0) / b0
let share = i(vl1) / b1
let least = share * (share lt least) + least * (share ge least)
let share = i(vl2) / b2
let least = share * (share lt least) + least * (share ge least)
let share = i(vl3) / b3
let least = share * (share lt least) + least * (share ge least)
let least = least * after
let most = i(vl0) / f0
let share = i(vl1) / f1
let most = share * (share gt most) + most * (share le most)
let share = i(vl2) / f2
let most = share * (share gt most) + most * (share le most)
let share = i(vl3) / f3
let most = share * (share gt most) + most * (share le most)
let most = most * after

* BIAS_OK's fall after PD's rise; where PD was high from the start it never rose, and counts as fallen
let ok_low = 0.1 * vdd_final
let ok_high = 0.5 * vdd_final
let pd_ok_fall_us = 0
if pd_ramp = 0
  meas tran t_okfall when v(okb) = ok_low fall = 1 td = t_pd
  let pd_ok_fall_us = (t_okfall - t_pd) * 1e6
end

meas tran t90 when least = 0.9 cross = last
meas tran t60 when least = 0.6 rise = 1
meas tran t_ok when v(okb) = ok_high rise = 1 td = t_wake
let wake_t90_us = (t90 - t_wake) * 1e6
let wake_ok_us = (t_ok - t_wake) * 1e6
let wake_ok_after_outputs_us = (t_ok - t60) * 1e6
let wake_overshoot_pct = vecmax(most) * 100
print pd_ok_fall_us wake_t90_us wake_ok_us wake_ok_after_outputs_us wake_overshoot_pct
.endc
.end
