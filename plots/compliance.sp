* output compliance: IBIAS0's sink swept from 0 to 1.2 V over 1 ms once the core runs, the other outputs at 0.5 V
.include ../spice/eb_analog.spice
.param vdd=1.6

vsup vsrc 0 pwl 0 0 10u {vdd}
rsup vsrc vdd 1

xdut vdd 0 ibias0 ibias1 ibias2 ibias3 atest sel0 sel1 sel2 sel3 sel4 ok pd eb_analog

rl0 ibias0 l0 10k
vl0 l0 0 pwl 0 0 100u 0 1100u 1.2
rl1 ibias1 l1 10k
vl1 l1 0 0.5
rl2 ibias2 l2 10k
vl2 l2 0 0.5
rl3 ibias3 l3 10k
vl3 l3 0 0.5
rat atest at 10k
vat at 0 0.5
.include ../benches/taps_off.spice
.include ../benches/pd_low.spice

.tran 1u 1100u

.control
run
let iout_ua = i(vl0) * 1e6
let vout = v(ibias0)
wrdata compliance.dat vout iout_ua
meas tran at_half avg i(vl0) from=490u to=510u
meas tran at_one avg i(vl0) from=923u to=940u
let drop_pct = (1 - at_one / at_half) * 100
print drop_pct
.endc
.end
