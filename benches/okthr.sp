* okthr: BIAS_OK thresholds and the bias-present level, with the whole mirror swept from 0.1 to 1.1 of nominal and back
.include ../spice/eb_analog.spice
.param vdd=1.8

vsup vsrc 0 pwl 0 0 10u {vdd}
rsup vsrc vdd 1

* a closed-loop copy gives the nominal current at this corner
xnom vdd 0 nbias0 nbias1 nbias2 nbias3 natest 0 0 0 0 0 nok eb_analog
rn0 nbias0 n0 10k
vn0 n0 0 0.5
rn1 nbias1 nbias1x 10k
vn1 nbias1x 0 0.5
rn2 nbias2 nbias2x 10k
vn2 nbias2x 0 0.5
rn3 nbias3 nbias3x 10k
vn3 nbias3x 0 0.5
rna natest natestx 10k
vna natestx 0 0.5
xnload nok 0 0 vdd vdd nokb sky130_fd_sc_hd__buf_2

* the swept copy: a diode of the core pair's size sets the gates from a share of nominal
* the gates start at nominal, since the supply ramp couples them above the rail and a tenth
* of nominal would take over 100 us to pull them down; the sweep starts from 0.1, settled
vshare share 0 pwl 0 1 50u 1 60u 0.1 100u 0.1 300u 1.1 500u 0.1
bdrive vg 0 i = i(vn0) * v(share)
xdiode vg vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=20 nf=1 ad=14.5 as=14.5 pd=58.58 ps=58.58
xcore vdd 0 vg vgo itail present eb_core
xmirror vdd 0 vg i0 i1 i2 i3 irep icmpb icmpv eb_mirror
xptat vdd 0 iptat pg pg itail eb_ptat
xcmp vdd 0 icmpb icmpv irep present ok eb_cmp
xmux vdd 0 0 0 0 0 0 i0 i1 i2 i3 iptat ibias0 ibias1 ibias2 ibias3 atest eb_mux
cgo vgo 0 10f
xload ok 0 0 vdd vdd okb sky130_fd_sc_hd__buf_2
.include outputs.spice

.tran 0.05u 500u

.control
run
let vhalf = v(vdd)[length(v(vdd)) - 1] / 2
meas tran tr when v(okb) = vhalf rise = last
meas tran tf when v(okb) = vhalf fall = last
meas tran ir find i(vl0) at = tr
meas tran inr find i(vn0) at = tr
meas tran ifall find i(vl0) at = tf
meas tran inf find i(vn0) at = tf
meas tran tp when v(present) = vhalf rise = last
meas tran ip find i(vl0) at = tp
meas tran inp find i(vn0) at = tp
let present_pct = ip / inp * 100
let rise_pct = ir / inr * 100
let fall_pct = ifall / inf * 100

* one rise and one fall over the sweep from 100 us; more are chatter or a glitch
let high = v(okb) gt vhalf
let last = length(high) - 1
let swept = time[1,last] ge 100u
let steps = abs(high[1,last] - high[0,last - 1]) * swept
let ok_edges = mean(steps) * last
print present_pct rise_pct fall_pct ok_edges
.endc
.end
