v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias} -40 -640 0 0 0.4 0.4 {}
T {stage 1} 230 -380 0 0 0.4 0.4 {}
T {stage 2 and gating} 730 -640 0 0 0.4 0.4 {}
T {threshold and replica} -40 430 0 0 0.4 0.4 {}
T {wire loads} -40 730 0 0 0.4 0.4 {}
T {long l, low leakage copy} 40 -580 0 0 0.3 0.3 {}
T {own well, no body effect} 260 -310 0 0 0.3 0.3 {}
T {matches mn1 at balance} 780 -60 0 0 0.3 0.3 {}
T {lvt, since a stays below the tail
node at low current, ss, -40 c} 780 60 0 0 0.3 0.3 {}
T {pull-down without bias} 1030 -60 0 0 0.3 0.3 {}
T {Sized to beat the off leakage of m3 at ff, 85 C
and to lose to the 0.25 unit load.} 1030 60 0 0 0.3 0.3 {}
T {long l raises the b threshold} 780 300 0 0 0.3 0.3 {}
T {lvt so out holds low at low vdd} 1280 60 0 0 0.3 0.3 {}
T {One small pnp runs at about ten times the core diode density,
so k x vbe follows the ptat part of the core current.} 30 620 0 0 0.3 0.3 {}
T {top segment trims the rising trip} 780 620 0 0 0.3 0.3 {}
T {1 and 22.5 units set the hysteresis} 1030 660 0 0 0.3 0.3 {}
T {rrep, four units as the core's r2a} 1530 620 0 0 0.3 0.3 {}
C {devices/iopin.sym} -600 -600 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -600 -560 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -600 -520 0 0 {name=p3 lab=IB}
C {devices/ipin.sym} -600 -480 0 0 {name=p4 lab=IV}
C {devices/ipin.sym} -600 -440 0 0 {name=p5 lab=IREP}
C {devices/ipin.sym} -600 -400 0 0 {name=p6 lab=EN}
C {devices/opin.sym} -560 -360 0 0 {name=p7 lab=OUT}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -500 0 0 {name=M1
W=1
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -530 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l2 lab=PB}
C {devices/lab_pin.sym} 20 -470 0 1 {name=l3 lab=PB}
C {devices/lab_pin.sym} 20 -500 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 250 -500 0 0 {name=M2
W=2
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 270 -530 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 230 -500 0 0 {name=l6 lab=PB}
C {devices/lab_pin.sym} 270 -470 0 1 {name=l7 lab=TAIL}
C {devices/lab_pin.sym} 270 -500 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -500 0 0 {name=M3
W=1
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -530 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 480 -500 0 0 {name=l10 lab=PB}
C {devices/lab_pin.sym} 520 -470 0 1 {name=l11 lab=B}
C {devices/lab_pin.sym} 520 -500 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 750 -500 0 0 {name=M4
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 770 -530 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 730 -500 0 0 {name=l14 lab=B}
C {devices/lab_pin.sym} 770 -470 0 1 {name=l15 lab=C}
C {devices/lab_pin.sym} 770 -500 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -500 0 0 {name=M5
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -530 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 980 -500 0 0 {name=l18 lab=EN}
C {devices/lab_pin.sym} 1020 -470 0 1 {name=l19 lab=C}
C {devices/lab_pin.sym} 1020 -500 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1250 -500 0 0 {name=M6
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1270 -530 0 1 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 1230 -500 0 0 {name=l22 lab=C}
C {devices/lab_pin.sym} 1270 -470 0 1 {name=l23 lab=OUT}
C {devices/lab_pin.sym} 1270 -500 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 250 -250 0 0 {name=M7
W=4
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 270 -280 0 1 {name=l25 lab=TAIL}
C {devices/lab_pin.sym} 230 -250 0 0 {name=l26 lab=VTH}
C {devices/lab_pin.sym} 270 -220 0 1 {name=l27 lab=ND}
C {devices/lab_pin.sym} 270 -250 0 1 {name=l28 lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -250 0 0 {name=M8
W=4
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -280 0 1 {name=l29 lab=TAIL}
C {devices/lab_pin.sym} 480 -250 0 0 {name=l30 lab=IREP}
C {devices/lab_pin.sym} 520 -220 0 1 {name=l31 lab=A}
C {devices/lab_pin.sym} 520 -250 0 1 {name=l32 lab=TAIL}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M9
W=2
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l33 lab=IB}
C {devices/lab_pin.sym} -20 0 0 0 {name=l34 lab=IB}
C {devices/lab_pin.sym} 20 30 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 250 0 0 0 {name=M10
W=2
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 270 -30 0 1 {name=l37 lab=ND}
C {devices/lab_pin.sym} 230 0 0 0 {name=l38 lab=ND}
C {devices/lab_pin.sym} 270 30 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 270 0 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=M11
W=2
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l41 lab=A}
C {devices/lab_pin.sym} 480 0 0 0 {name=l42 lab=ND}
C {devices/lab_pin.sym} 520 30 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 520 0 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 750 0 0 0 {name=M12
W=2
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 770 -30 0 1 {name=l45 lab=B}
C {devices/lab_pin.sym} 730 0 0 0 {name=l46 lab=A}
C {devices/lab_pin.sym} 770 30 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 770 0 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 0 0 0 {name=M13
W=10
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l49 lab=B}
C {devices/lab_pin.sym} 980 0 0 0 {name=l50 lab=VSS}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1250 0 0 0 {name=M14
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1270 -30 0 1 {name=l53 lab=OUT}
C {devices/lab_pin.sym} 1230 0 0 0 {name=l54 lab=C}
C {devices/lab_pin.sym} 1270 30 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 1270 0 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=M15
W=1
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 220 0 1 {name=l57 lab=PB}
C {devices/lab_pin.sym} -20 250 0 0 {name=l58 lab=IB}
C {devices/lab_pin.sym} 20 280 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 20 250 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 250 250 0 0 {name=M16
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 270 220 0 1 {name=l61 lab=TAPR}
C {devices/lab_pin.sym} 230 250 0 0 {name=l62 lab=C}
C {devices/lab_pin.sym} 270 280 0 1 {name=l63 lab=VTH}
C {devices/lab_pin.sym} 270 250 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 250 0 0 {name=M17
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 520 220 0 1 {name=l65 lab=TAPF}
C {devices/lab_pin.sym} 480 250 0 0 {name=l66 lab=OUT}
C {devices/lab_pin.sym} 520 280 0 1 {name=l67 lab=VTH}
C {devices/lab_pin.sym} 520 250 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 750 250 0 0 {name=M18
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 770 220 0 1 {name=l69 lab=C}
C {devices/lab_pin.sym} 730 250 0 0 {name=l70 lab=B}
C {devices/lab_pin.sym} 770 280 0 1 {name=l71 lab=X}
C {devices/lab_pin.sym} 770 250 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 250 0 0 {name=M19
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 220 0 1 {name=l73 lab=X}
C {devices/lab_pin.sym} 980 250 0 0 {name=l74 lab=EN}
C {devices/lab_pin.sym} 1020 280 0 1 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 1020 250 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 0 550 0 0 {name=Q1
model=pnp_05v5_W0p68L0p68
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 20 520 0 1 {name=l77 lab=IV}
C {devices/lab_pin.sym} -20 550 0 0 {name=l78 lab=VSS}
C {devices/lab_pin.sym} 20 580 0 1 {name=l79 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 750 550 0 0 {name=R1
W=0.35
L=464
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 750 520 0 1 {name=l86 lab=IV}
C {devices/lab_pin.sym} 750 580 0 1 {name=l87 lab=TAPR}
C {devices/lab_pin.sym} 730 550 0 0 {name=l88 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 1000 550 0 0 {name=R2
W=0.35
L=68
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1000 520 0 1 {name=l89 lab=TAPR}
C {devices/lab_pin.sym} 1000 580 0 1 {name=l90 lab=TAPF}
C {devices/lab_pin.sym} 980 550 0 0 {name=l91 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 1250 550 0 0 {name=R3
W=0.35
L=1529
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1250 520 0 1 {name=l92 lab=TAPF}
C {devices/lab_pin.sym} 1250 580 0 1 {name=l93 lab=VSS}
C {devices/lab_pin.sym} 1230 550 0 0 {name=l94 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 1500 550 0 0 {name=R4A
W=1.41
L=116.25
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1500 520 0 1 {name=l_r4a_p lab=IREP}
C {devices/lab_pin.sym} 1500 580 0 1 {name=l_r4a_m lab=RR1}
C {devices/lab_pin.sym} 1480 550 0 0 {name=l_r4a_b lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 1660 550 0 0 {name=R4B
W=1.41
L=116.25
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1660 520 0 1 {name=l_r4b_p lab=RR1}
C {devices/lab_pin.sym} 1660 580 0 1 {name=l_r4b_m lab=RR2}
C {devices/lab_pin.sym} 1640 550 0 0 {name=l_r4b_b lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 1820 550 0 0 {name=R4C
W=1.41
L=116.25
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1820 520 0 1 {name=l_r4c_p lab=RR2}
C {devices/lab_pin.sym} 1820 580 0 1 {name=l_r4c_m lab=RR3}
C {devices/lab_pin.sym} 1800 550 0 0 {name=l_r4c_b lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 1980 550 0 0 {name=R4D
W=1.41
L=116.25
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1980 520 0 1 {name=l_r4d_p lab=RR3}
C {devices/lab_pin.sym} 1980 580 0 1 {name=l_r4d_m lab=VSS}
C {devices/lab_pin.sym} 1960 550 0 0 {name=l_r4d_b lab=VSS}
C {devices/capa.sym} 0 850 0 0 {name=C1
m=1
value=20f}
C {devices/lab_pin.sym} 0 820 0 1 {name=l98 lab=IREP}
C {devices/lab_pin.sym} 0 880 0 1 {name=l99 lab=VSS}
C {devices/capa.sym} 250 850 0 0 {name=C2
m=1
value=10f}
C {devices/lab_pin.sym} 250 820 0 1 {name=l100 lab=IV}
C {devices/lab_pin.sym} 250 880 0 1 {name=l101 lab=VSS}
C {devices/capa.sym} 500 850 0 0 {name=C3
m=1
value=5f}
C {devices/lab_pin.sym} 500 820 0 1 {name=l102 lab=VTH}
C {devices/lab_pin.sym} 500 880 0 1 {name=l103 lab=VSS}
C {devices/capa.sym} 750 850 0 0 {name=C4
m=1
value=5f}
C {devices/lab_pin.sym} 750 820 0 1 {name=l104 lab=A}
C {devices/lab_pin.sym} 750 880 0 1 {name=l105 lab=VSS}
C {devices/capa.sym} 1000 850 0 0 {name=C5
m=1
value=5f}
C {devices/lab_pin.sym} 1000 820 0 1 {name=l106 lab=B}
C {devices/lab_pin.sym} 1000 880 0 1 {name=l107 lab=VSS}
C {devices/capa.sym} 1250 850 0 0 {name=C6
m=1
value=5f}
C {devices/lab_pin.sym} 1250 820 0 1 {name=l108 lab=PB}
C {devices/lab_pin.sym} 1250 880 0 1 {name=l109 lab=VSS}
C {devices/capa.sym} 1500 850 0 0 {name=C7
m=1
value=5f}
C {devices/lab_pin.sym} 1500 820 0 1 {name=l110 lab=IB}
C {devices/lab_pin.sym} 1500 880 0 1 {name=l111 lab=VSS}
C {devices/capa.sym} 1750 850 0 0 {name=C8
m=1
value=5f}
C {devices/lab_pin.sym} 1750 820 0 1 {name=l112 lab=ND}
C {devices/lab_pin.sym} 1750 880 0 1 {name=l113 lab=VSS}
