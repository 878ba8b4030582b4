* ok_off: BIAS_OK on a supply ramp with the core held off
.include ../spice/eb_analog.spice
.param vdd=1.6

vsup vsrc 0 pwl 0 0 10u {vdd}
rsup vsrc vdd 1

* the blocks of eb_analog, with the gates of the core and mirror tied to the supply
xcore vdd 0 vg vgo itail present pd eb_core
xmirror vdd 0 vg i0 i1 i2 i3 irep icmpb icmpv pd eb_mirror
xptat vdd 0 iptat pg pg itail pd eb_ptat
.include pd_low.spice
xcmp vdd 0 icmpb icmpv irep present ok eb_cmp
xmux vdd 0 0 0 0 0 0 i0 i1 i2 i3 iptat ibias0 ibias1 ibias2 ibias3 atest eb_mux
rhold vg vdd 100
cgo vgo 0 10f
xload ok 0 0 vdd vdd okb sky130_fd_sc_hd__buf_2

.include outputs.spice

.tran 50n 100u

.control
run
* below about 0.9 V of supply no gate of the kit switches, and every node floats near half of it
meas tran t09 when v(vdd) = 0.9 rise = 1
meas tran ok_max_v max v(ok) from = $&t09 to = 100u
meas tran okb_max_v max v(okb) from = $&t09 to = 100u
meas tran i0 avg i(vl0) from=90u to=100u
let iout_off_na = i0 * 1e9
print ok_max_v okb_max_v iout_off_na
.endc
.end
