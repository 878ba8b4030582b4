* cmp_hyst: eb_cmp alone, the replica current swept up and down across its threshold
.param vdd=1.8

vsup vdd 0 pwl 0 0 10u {vdd}

* bias copies and the replica as the mirror gives them; EN from the supply as PRESENT
iib vdd ib 0.5u
iiv vdd iv 0.25u
irep vdd irep pwl 0 0.5u 20u 0.5u 220u 1.2u 420u 0.5u
ren en vdd 1k

xdut vdd 0 ib iv irep en ok eb_cmp
xload ok 0 0 vdd vdd okb sky130_fd_sc_hd__buf_2

.tran 0.05u 420u

.control
run
let vhalf = v(vdd)[length(v(vdd)) - 1] / 2
meas tran t_rise when v(okb) = vhalf rise = 1 from = 20u
meas tran t_fall when v(okb) = vhalf fall = 1 from = 220u
let rise_ua = (0.5 + 0.7 * (t_rise - 20u) / 200u)
let fall_ua = (1.2 - 0.7 * (t_fall - 220u) / 200u)
let hyst_ratio = fall_ua / rise_ua
print rise_ua fall_ua hyst_ratio
.endc
.end
