* mux_ron: on-resistance of a steering gate from its tap to ATEST at the tester's 0.5 V
.param vdd=1.8

vsup vdd 0 {vdd}

* select of cell 0 raised with a 2 ns edge, the other selects low, each through 1 kohm
vsel ssrc 0 pwl 0 0 1u 0 1.002u {vdd}
rsel0 ssrc sel0 1k
rsel1 sel1 0 1k
rsel2 sel2 0 1k
rsel3 sel3 0 1k
rsel4 sel4 0 1k

* each tap carries 1 uA; tap 0 steps to 1.2 uA at 10 us
iin0 vdd in0 pwl 0 1u 10u 1u 10.1u 1.2u
iin1 vdd in1 1u
iin2 vdd in2 1u
iin3 vdd in3 1u
iinp vdd inp 0.3u

xdut vdd 0 sel0 sel1 sel2 sel3 sel4 in0 in1 in2 in3 inp ibias0 ibias1 ibias2 ibias3 atest eb_mux

.include outputs.spice

.tran 10n 20u

.control
run
let vdrop = v(in0) - v(atest)
meas tran vlow avg vdrop from=8u to=10u
meas tran vhigh avg vdrop from=18u to=20u
meas tran atest_v avg v(atest) from=18u to=20u
let ron_kohm = (vhigh - vlow) / 0.2u / 1k
print ron_kohm vlow vhigh atest_v
.endc
.end
