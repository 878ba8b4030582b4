* okthr: BIAS_OK thresholds and the bias-present level against the same instance's own closed-loop current
.include ../spice/eb_analog.spice
.param vdd=1.8

vsup vsrc 0 pwl 0 0 10u {vdd}
rsup vsrc vdd 1

* the core drives the gates for the first run; then rloop opens, rdrive closes and a
* diode of the core pair's size sets the gates from a share of that run's output
rloop vgo vg 1
rdrive vg vd 1e12
vnominal nominal 0 0
bdrive vd 0 i = v(nominal) * v(share)
xdiode vd vd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=20 nf=1 ad=14.5 as=14.5 pd=58.58 ps=58.58

* the gates start at nominal, since the supply ramp couples them above the rail and a tenth
* of nominal would take over 100 us to pull them down; the sweep starts from 0.1, settled
vshare share 0 pwl 0 1 50u 1 60u 0.1 100u 0.1 300u 1.1 500u 0.1

xcore vdd 0 vg vgo itail present pd eb_core
xmirror vdd 0 vg i0 i1 i2 i3 irep icmpb icmpv pd eb_mirror
xptat vdd 0 iptat pg pg itail pd eb_ptat
.include pd_low.spice
xcmp vdd 0 icmpb icmpv irep present ok eb_cmp
xmux vdd 0 0 0 0 0 0 i0 i1 i2 i3 iptat ibias0 ibias1 ibias2 ibias3 atest eb_mux
cgo vgo 0 10f
xload ok 0 0 vdd vdd okb sky130_fd_sc_hd__buf_2
.include outputs.spice

.control
* closed loop
tran 0.2u 150u
meas tran inominal avg i(vl0) from = 130u to = 150u
set nominal_current = $&inominal

* the same instance, swept; alter keeps the sample's mismatch since nothing is parsed again
alter rloop = 1e12
alter rdrive = 1
alter vnominal dc = $nominal_current
tran 0.05u 500u
let inominal = $nominal_current

let vhalf = v(vdd)[length(v(vdd)) - 1] / 2
meas tran tr when v(okb) = vhalf rise = last
meas tran tf when v(okb) = vhalf fall = last
meas tran ir find i(vl0) at = tr
meas tran ifall find i(vl0) at = tf
meas tran tp when v(present) = vhalf rise = last
meas tran ip find i(vl0) at = tp
let present_pct = ip / inominal * 100
let rise_pct = ir / inominal * 100
let fall_pct = ifall / inominal * 100

* one rise and one fall over the sweep from 100 us; more are chatter or a glitch
let high = v(okb) gt vhalf
let last = length(high) - 1
let swept = time[1,last] ge 100u
let steps = abs(high[1,last] - high[0,last - 1]) * swept
let ok_edges = mean(steps) * last
print present_pct rise_pct fall_pct ok_edges
.endc
.end
