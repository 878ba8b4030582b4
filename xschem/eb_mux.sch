v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {steering cell 0} 160 -40 0 0 0.45 0.45 {}
T {steering cell 1} 1120 -40 0 0 0.45 0.45 {}
T {steering cell 2} 160 460 0 0 0.45 0.45 {}
T {steering cell 3} 1120 460 0 0 0.45 0.45 {}
T {ptat tap cell} 160 960 0 0 0.45 0.45 {}
T {sizes, the same in every cell} 1120 960 0 0 0.45 0.45 {}
T {inverter pfet l = 0.35, since min l leaks 37 nA at ff, 85 C
inverter nfet at min w, no static current
out gate nfet 2.4x min w, about 3 kohm at ss cold, 1.6 V
out gate pfet l = 0.25 for leakage, it only conducts with the node high
atest gate the same as the out gate} 1120 1020 0 0 0.25 0.25 {}
T {the pfet of the dump gate never turns on with INP at VSS.
it is kept so that the five cells stay identical.} 1120 1140 0 0 0.25 0.25 {}
T {both gates of a cell conduct briefly at a SEL edge (no break-before-make),
so OUT and ATEST see a few fC of switching charge.} 1120 1210 0 0 0.25 0.25 {}
C {devices/iopin.sym} 0 -70 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 1860 1450 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} 40 150 0 0 {name=p3 lab=SEL0}
C {devices/ipin.sym} 1000 150 0 0 {name=p4 lab=SEL1}
C {devices/ipin.sym} 40 650 0 0 {name=p5 lab=SEL2}
C {devices/ipin.sym} 1000 650 0 0 {name=p6 lab=SEL3}
C {devices/ipin.sym} 40 1150 0 0 {name=p7 lab=SEL4}
C {devices/ipin.sym} 250 40 0 0 {name=p8 lab=IN0}
C {devices/ipin.sym} 1210 40 0 0 {name=p9 lab=IN1}
C {devices/ipin.sym} 250 540 0 0 {name=p10 lab=IN2}
C {devices/ipin.sym} 1210 540 0 0 {name=p11 lab=IN3}
C {devices/ipin.sym} 250 1040 0 0 {name=p12 lab=INP}
C {devices/opin.sym} 520 220 0 0 {name=p13 lab=OUT0}
C {devices/opin.sym} 1480 220 0 0 {name=p14 lab=OUT1}
C {devices/opin.sym} 520 720 0 0 {name=p15 lab=OUT2}
C {devices/opin.sym} 1480 720 0 0 {name=p16 lab=OUT3}
C {devices/iopin.sym} 1980 1360 0 0 {name=p17 lab=ATEST}
C {sky130_fd_pr/pfet3_01v8.sym} 100 100 0 0 {name=MP_INV0 W=0.84 L=0.35 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 100 200 0 0 {name=MN_INV0 W=0.42 L=0.15 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 260 150 0 0 {name=MN_OUT0 W=1 L=0.15 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 490 150 0 1 {name=MP_OUT0 W=1 L=0.25 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 600 150 0 0 {name=MN_AT0 W=1 L=0.15 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 830 150 0 1 {name=MP_AT0 W=1 L=0.25 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1060 100 0 0 {name=MP_INV1 W=0.84 L=0.35 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1060 200 0 0 {name=MN_INV1 W=0.42 L=0.15 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1220 150 0 0 {name=MN_OUT1 W=1 L=0.15 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1450 150 0 1 {name=MP_OUT1 W=1 L=0.25 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1560 150 0 0 {name=MN_AT1 W=1 L=0.15 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1790 150 0 1 {name=MP_AT1 W=1 L=0.25 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 100 600 0 0 {name=MP_INV2 W=0.84 L=0.35 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 100 700 0 0 {name=MN_INV2 W=0.42 L=0.15 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 260 650 0 0 {name=MN_OUT2 W=1 L=0.15 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 490 650 0 1 {name=MP_OUT2 W=1 L=0.25 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 600 650 0 0 {name=MN_AT2 W=1 L=0.15 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 830 650 0 1 {name=MP_AT2 W=1 L=0.25 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1060 600 0 0 {name=MP_INV3 W=0.84 L=0.35 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1060 700 0 0 {name=MN_INV3 W=0.42 L=0.15 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1220 650 0 0 {name=MN_OUT3 W=1 L=0.15 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1450 650 0 1 {name=MP_OUT3 W=1 L=0.25 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1560 650 0 0 {name=MN_AT3 W=1 L=0.15 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1790 650 0 1 {name=MP_AT3 W=1 L=0.25 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 100 1100 0 0 {name=MP_INV4 W=0.84 L=0.35 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 100 1200 0 0 {name=MN_INV4 W=0.42 L=0.15 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 260 1150 0 0 {name=MN_DUMP W=1 L=0.15 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 490 1150 0 1 {name=MP_DUMP W=1 L=0.25 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 600 1150 0 0 {name=MN_AT4 W=1 L=0.15 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 830 1150 0 1 {name=MP_AT4 W=1 L=0.25 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 260 0 1 {name=l1 lab=VSS}
C {devices/lab_wire.sym} 200 150 0 0 {name=l2 lab=SEL0_N}
C {devices/lab_wire.sym} 560 150 0 0 {name=l3 lab=SEL0}
C {devices/lab_pin.sym} 850 150 0 1 {name=l4 lab=SEL0_N}
C {devices/lab_pin.sym} 1080 50 0 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 1080 260 0 1 {name=l8 lab=VSS}
C {devices/lab_wire.sym} 1160 150 0 0 {name=l9 lab=SEL1_N}
C {devices/lab_wire.sym} 1520 150 0 0 {name=l10 lab=SEL1}
C {devices/lab_pin.sym} 1810 150 0 1 {name=l11 lab=SEL1_N}
C {devices/lab_pin.sym} 120 550 0 1 {name=l14 lab=VDD}
C {devices/lab_pin.sym} 120 760 0 1 {name=l15 lab=VSS}
C {devices/lab_wire.sym} 200 650 0 0 {name=l16 lab=SEL2_N}
C {devices/lab_wire.sym} 560 650 0 0 {name=l17 lab=SEL2}
C {devices/lab_pin.sym} 850 650 0 1 {name=l18 lab=SEL2_N}
C {devices/lab_pin.sym} 1080 550 0 1 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 1080 760 0 1 {name=l22 lab=VSS}
C {devices/lab_wire.sym} 1160 650 0 0 {name=l23 lab=SEL3_N}
C {devices/lab_wire.sym} 1520 650 0 0 {name=l24 lab=SEL3}
C {devices/lab_pin.sym} 1810 650 0 1 {name=l25 lab=SEL3_N}
C {devices/lab_pin.sym} 120 1050 0 1 {name=l28 lab=VDD}
C {devices/lab_pin.sym} 120 1260 0 1 {name=l29 lab=VSS}
C {devices/lab_wire.sym} 200 1150 0 0 {name=l30 lab=SEL4_N}
C {devices/lab_wire.sym} 560 1150 0 0 {name=l31 lab=SEL4}
C {devices/lab_pin.sym} 850 1150 0 1 {name=l32 lab=SEL4_N}
C {devices/lab_pin.sym} 375 1250 0 0 {name=l34 lab=VSS}
N 0 -70 120 -70 {}
N 120 -70 120 70 {}
N 40 150 80 150 {}
N 80 100 80 150 {}
N 80 150 80 200 {}
N 120 130 120 150 {}
N 120 150 120 170 {}
N 120 230 120 260 {}
N 120 150 240 150 {}
N 510 150 580 150 {}
N 250 40 280 40 {}
N 280 40 470 40 {}
N 470 40 620 40 {}
N 620 40 810 40 {}
N 280 40 280 120 {}
N 470 40 470 120 {}
N 620 40 620 120 {}
N 810 40 810 120 {}
N 280 180 280 220 {}
N 280 220 470 220 {}
N 470 220 470 180 {}
N 470 220 520 220 {}
N 620 180 620 220 {}
N 620 220 810 220 {}
N 810 220 810 180 {}
N 715 220 715 360 {}
N 1000 150 1040 150 {}
N 1040 100 1040 150 {}
N 1040 150 1040 200 {}
N 1080 130 1080 150 {}
N 1080 150 1080 170 {}
N 1080 70 1080 50 {}
N 1080 230 1080 260 {}
N 1080 150 1200 150 {}
N 1470 150 1540 150 {}
N 1210 40 1240 40 {}
N 1240 40 1430 40 {}
N 1430 40 1580 40 {}
N 1580 40 1770 40 {}
N 1240 40 1240 120 {}
N 1430 40 1430 120 {}
N 1580 40 1580 120 {}
N 1770 40 1770 120 {}
N 1240 180 1240 220 {}
N 1240 220 1430 220 {}
N 1430 220 1430 180 {}
N 1430 220 1480 220 {}
N 1580 180 1580 220 {}
N 1580 220 1770 220 {}
N 1770 220 1770 180 {}
N 1675 220 1675 360 {}
N 40 650 80 650 {}
N 80 600 80 650 {}
N 80 650 80 700 {}
N 120 630 120 650 {}
N 120 650 120 670 {}
N 120 570 120 550 {}
N 120 730 120 760 {}
N 120 650 240 650 {}
N 510 650 580 650 {}
N 250 540 280 540 {}
N 280 540 470 540 {}
N 470 540 620 540 {}
N 620 540 810 540 {}
N 280 540 280 620 {}
N 470 540 470 620 {}
N 620 540 620 620 {}
N 810 540 810 620 {}
N 280 680 280 720 {}
N 280 720 470 720 {}
N 470 720 470 680 {}
N 470 720 520 720 {}
N 620 680 620 720 {}
N 620 720 810 720 {}
N 810 720 810 680 {}
N 715 720 715 860 {}
N 1000 650 1040 650 {}
N 1040 600 1040 650 {}
N 1040 650 1040 700 {}
N 1080 630 1080 650 {}
N 1080 650 1080 670 {}
N 1080 570 1080 550 {}
N 1080 730 1080 760 {}
N 1080 650 1200 650 {}
N 1470 650 1540 650 {}
N 1210 540 1240 540 {}
N 1240 540 1430 540 {}
N 1430 540 1580 540 {}
N 1580 540 1770 540 {}
N 1240 540 1240 620 {}
N 1430 540 1430 620 {}
N 1580 540 1580 620 {}
N 1770 540 1770 620 {}
N 1240 680 1240 720 {}
N 1240 720 1430 720 {}
N 1430 720 1430 680 {}
N 1430 720 1480 720 {}
N 1580 680 1580 720 {}
N 1580 720 1770 720 {}
N 1770 720 1770 680 {}
N 1675 720 1675 860 {}
N 40 1150 80 1150 {}
N 80 1100 80 1150 {}
N 80 1150 80 1200 {}
N 120 1130 120 1150 {}
N 120 1150 120 1170 {}
N 120 1070 120 1050 {}
N 120 1230 120 1260 {}
N 120 1150 240 1150 {}
N 510 1150 580 1150 {}
N 250 1040 280 1040 {}
N 280 1040 470 1040 {}
N 470 1040 620 1040 {}
N 620 1040 810 1040 {}
N 280 1040 280 1120 {}
N 470 1040 470 1120 {}
N 620 1040 620 1120 {}
N 810 1040 810 1120 {}
N 280 1180 280 1220 {}
N 280 1220 470 1220 {}
N 470 1220 470 1180 {}
N 375 1220 375 1250 {}
N 620 1180 620 1220 {}
N 620 1220 810 1220 {}
N 810 1220 810 1180 {}
N 715 1220 715 1360 {}
N 715 360 1675 360 {}
N 1675 360 1920 360 {}
N 715 860 1675 860 {}
N 1675 860 1920 860 {}
N 715 1360 1920 1360 {}
N 1920 360 1920 860 {}
N 1920 860 1920 1360 {}
N 1920 1360 1980 1360 {}
