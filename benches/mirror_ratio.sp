* mirror_ratio: each matched output of eb_mirror against a copy of the core's side at the same vg
.param vdd=1.8

vsup vdd 0 {vdd}

* one side of the core pair, four stacks of two 25/20 units, carrying 1 uA as a diode
iside vg 0 dc 1u
xa0 ma vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=20
xb0 vg vg ma vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=20
xa1 ma vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=20
xb1 vg vg ma vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=20
xa2 ma vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=20
xb2 vg vg ma vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=20
xa3 ma vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=20
xb3 vg vg ma vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=20

xdut vdd 0 vg i0 i1 i2 i3 irep icmpb icmpv pd eb_mirror
.include pd_low.spice

* outputs into 0.5 V through 10 kohm, bias copies into their next stages' levels
rl0 i0 l0 10k
vl0 l0 0 0.5
rl1 i1 l1 10k
vl1 l1 0 0.5
rl2 i2 l2 10k
vl2 l2 0 0.5
rl3 i3 l3 10k
vl3 l3 0 0.5
rlr irep lr 10k
vlr lr 0 0.5
rlb icmpb lb 10k
vlb lb 0 0.6
rlv icmpv lv 10k
vlv lv 0 0.6

.control
op
let side = 1u
let ratios = vector(5)
let ratios[0] = i(vl0) / side
let ratios[1] = i(vl1) / side
let ratios[2] = i(vl2) / side
let ratios[3] = i(vl3) / side
let ratios[4] = i(vlr) / side
let ratio_min = vecmin(ratios)
let ratio_max = vecmax(ratios)
let ratio_err_pct = max(abs(ratio_max - 1), abs(ratio_min - 1)) * 100
let vcas = v(xdut.vcas)
let vg_v = v(vg)
print ratio_min ratio_max ratio_err_pct vcas vg_v
.endc
.end
