* startup: supply from 0 to vdd in 10 us, outputs and BIAS_OK against time
.include ../spice/eb_analog.spice
.param vdd=1.6

vsup vsrc 0 pwl 0 0 10u {vdd}
rsup vsrc vdd 1

xdut vdd 0 ibias0 ibias1 ibias2 ibias3 atest sel0 sel1 sel2 sel3 sel4 ok pd eb_analog

.include outputs.spice
.include taps_off.spice
.include pd_low.spice

.tran 50n 80u

.control
run
meas tran f0 avg i(vl0) from=70u to=80u
meas tran f1 avg i(vl1) from=70u to=80u
meas tran f2 avg i(vl2) from=70u to=80u
meas tran f3 avg i(vl3) from=70u to=80u

* last crossing of 90% of final, first crossing of 60%
meas tran a0 when i(vl0)=0.9*f0 cross=last
meas tran a1 when i(vl1)=0.9*f1 cross=last
meas tran a2 when i(vl2)=0.9*f2 cross=last
meas tran a3 when i(vl3)=0.9*f3 cross=last
meas tran b0 when i(vl0)=0.6*f0 rise=1
meas tran b1 when i(vl1)=0.6*f1 rise=1
meas tran b2 when i(vl2)=0.6*f2 rise=1
meas tran b3 when i(vl3)=0.6*f3 rise=1
meas tran tok when v(okb)=0.7 rise=1

let last90 = vector(4)
let last90[0] = a0
let last90[1] = a1
let last90[2] = a2
let last90[3] = a3
let first60 = vector(4)
let first60[0] = b0
let first60[1] = b1
let first60[2] = b2
let first60[3] = b3
let t90_us = (vecmax(last90) - 10u) * 1e6
let tok_us = tok * 1e6
let ok_margin_us = (tok - vecmax(first60)) * 1e6
print t90_us tok_us ok_margin_us
.endc
.end
