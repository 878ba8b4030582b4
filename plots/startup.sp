* startup waveforms: supply from 0 to vdd in 10 us, output 0 and BIAS_OK written for the datasheet
.include ../spice/eb_analog.spice
.param vdd=1.6

vsup vsrc 0 pwl 0 0 10u {vdd}
rsup vsrc vdd 1

xdut vdd 0 ibias0 ibias1 ibias2 ibias3 atest sel0 sel1 sel2 sel3 sel4 ok pd eb_analog

.include ../benches/outputs.spice
.include ../benches/taps_off.spice
.include ../benches/pd_low.spice

.tran 50n 40u

.control
run
let iout_ua = i(vl0) * 1e6
wrdata startup.dat v(vdd) iout_ua v(okb)
meas tran final avg i(vl0) from=35u to=40u
let final_ua = final * 1e6
print final_ua
.endc
.end
