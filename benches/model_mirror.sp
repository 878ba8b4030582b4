* model_mirror: eb_mirror's outputs into 0.5 V against a copy of the core device MP1
* The copy (four stacks of two pfet_01v8_lvt of W=25 L=20, as MP1U[3:0] over MP1[3:0] of eb_core) has its drain
* held at the core's VA and shares VG with eb_mirror; VG is swept and each current read where
* the copy carries the core's branch current. scripts/model.tcl writes model_mirror_point.spice
* with the temperature tpoint, VA (va) and the branch current (ib), from the diode and resistor
* fits. The copy's current falls as VG rises, so it meets ib once.

.include model_mirror_point.spice

vdd vdd 0 {vdd}
xmirror vdd 0 vg o0 o1 o2 o3 orep ocmpb ocmpv pd eb_mirror
.include pd_low.spice
vo0 o0 0 0.5
vo1 o1 0 0.5
vo2 o2 0 0.5
vo3 o3 0 0.5
vorep orep 0 0.5
vocmpb ocmpb 0 0.5
vocmpv ocmpv 0 0.5

xmp1u[3] m vg vdd vdd sky130_fd_pr__pfet_01v8_lvt L=20 W=25 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xmp1[3] d vg m vdd sky130_fd_pr__pfet_01v8_lvt L=20 W=25 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xmp1u[2] m vg vdd vdd sky130_fd_pr__pfet_01v8_lvt L=20 W=25 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xmp1[2] d vg m vdd sky130_fd_pr__pfet_01v8_lvt L=20 W=25 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xmp1u[1] m vg vdd vdd sky130_fd_pr__pfet_01v8_lvt L=20 W=25 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xmp1[1] d vg m vdd sky130_fd_pr__pfet_01v8_lvt L=20 W=25 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xmp1u[0] m vg vdd vdd sky130_fd_pr__pfet_01v8_lvt L=20 W=25 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xmp1[0] d vg m vdd sky130_fd_pr__pfet_01v8_lvt L=20 W=25 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
vd d 0 {va}

* VG from a bench source, swept; the point where the copy carries ib is found by interpolation
vgate vg 0 {vdd-0.6}

.control
option temp = $&tpoint
dc vgate 0 2 1m
meas dc vgx find v(vg) when i(vd)=$&ib
meas dc icore find i(vd) when i(vd)=$&ib
meas dc iout0 find i(vo0) when i(vd)=$&ib
meas dc iout1 find i(vo1) when i(vd)=$&ib
meas dc iout2 find i(vo2) when i(vd)=$&ib
meas dc iout3 find i(vo3) when i(vd)=$&ib
echo "mirror $&tpoint"
print icore iout0 iout1 iout2 iout3 vgx
.endc
.end
