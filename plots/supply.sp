* supply sweep: a 2 ms ramp from 0 to vdd (1.98 V for the datasheet), slow against the core loop, output 0 and BIAS_OK written for the datasheet
.include ../spice/eb_analog.spice
.param vdd=1.8

vsup vsrc 0 pwl 0 0 2m {vdd}
rsup vsrc vdd 1

xdut vdd 0 ibias0 ibias1 ibias2 ibias3 atest sel0 sel1 sel2 sel3 sel4 ok pd eb_analog

.include ../benches/outputs.spice
.include ../benches/taps_off.spice
.include ../benches/pd_low.spice

.tran 1u 2m

.control
run
let iout_ua = i(vl0) * 1e6
wrdata supply.dat v(vdd) iout_ua v(okb)
meas tran at_high avg i(vl0) from=1.97m to=1.98m
let at_high_ua = at_high * 1e6
print at_high_ua
.endc
.end
