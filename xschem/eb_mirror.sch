v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cascode bias} 60 -100 0 0 0.45 0.45 {}
T {narrow diode sets vcas one cascode vsg
plus a saturation margin under the rail} 0 475 0 0 0.25 0.25 {}
T {outputs and replica} 520 -100 0 0 0.45 0.45 {}
T {two 25/20 units each, the device of the core pair,
so that the ratio follows the core over temperature;
the comparator copies of the same unit in one
common-centroid row} 520 -62 0 0 0.25 0.25 {}
T {cascodes wide and short, in weak inversion, so that
vcas sits near 0.5 V at 1.6 V, ss, -40 C} 520 475 0 0 0.25 0.25 {}
T {bias copies} 0 590 0 0 0.45 0.45 {}
T {comparator 0.5 uA
and its vbe branch 0.25 uA, a stack of
two units as in the core} 0 638 0 0 0.25 0.25 {}
T {power-down} 1380 600 0 0 0.45 0.45 {}
T {vcas to the rail, so that the cascodes
start from one state after a power-down
of any length; nb to ground, so that mbs
is off and no node that sets a current floats} 1380 638 0 0 0.25 0.25 {}
T {long l keeps the off leakage into vcas
and nb to picoamperes at ff, 85 C} 1580 900 0 0 0.25 0.25 {}
T {d0 to d3 and dr to ground, so that each cascode
stands under a reverse gate bias and blocks the off
current of its 25/20 copy (about 2 nA at fs, 85 C)} 1380 1110 0 0 0.25 0.25 {}
C {devices/iopin.sym} 0 -100 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 450 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} 0 150 0 0 {name=p3 lab=VG}
C {devices/opin.sym} 600 330 0 0 {name=p4 lab=IOUT0}
C {devices/opin.sym} 780 330 0 0 {name=p5 lab=IOUT1}
C {devices/opin.sym} 960 330 0 0 {name=p6 lab=IOUT2}
C {devices/opin.sym} 1140 330 0 0 {name=p7 lab=IOUT3}
C {devices/opin.sym} 1320 330 0 0 {name=p8 lab=IREP}
C {devices/opin.sym} 420 1030 0 0 {name=p10 lab=ICMPB}
C {devices/opin.sym} 600 1030 0 0 {name=p11 lab=ICMPV}
C {devices/ipin.sym} 1400 800 0 0 {name=p12 lab=PD}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 180 100 0 0 {name=MBP W=5 L=8 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 220 380 0 1 {name=MBD W=1 L=8 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 360 100 0 0 {name=MBC W=1 L=20 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 360 380 0 0 {name=MBS W=1 L=8 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 540 100 0 0 {name=M0[1:0] W=25 L=20 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 540 250 0 0 {name=MC0[1:0] W=5 L=1 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 720 100 0 0 {name=M1[1:0] W=25 L=20 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 720 250 0 0 {name=MC1[1:0] W=5 L=1 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 900 100 0 0 {name=M2[1:0] W=25 L=20 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 900 250 0 0 {name=MC2[1:0] W=5 L=1 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1080 100 0 0 {name=M3[1:0] W=25 L=20 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1080 250 0 0 {name=MC3[1:0] W=5 L=1 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1260 100 0 0 {name=MR[1:0] W=25 L=20 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1260 250 0 0 {name=MCR[1:0] W=5 L=1 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 360 800 0 0 {name=MB W=25 L=20 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 360 950 0 0 {name=MCB W=5 L=1 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 540 740 0 0 {name=MVU W=25 L=20 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 540 800 0 0 {name=MV W=25 L=20 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 540 950 0 0 {name=MCV W=5 L=1 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_wire.sym} 240 320 0 0 {name=l1 lab=NB}
C {devices/lab_wire.sym} 430 180 0 0 {name=l2 lab=VCAS}
C {devices/lab_wire.sym} 560 220 0 0 {name=l3 lab=D0 hide_texts=true}
C {devices/lab_wire.sym} 740 220 0 0 {name=l4 lab=D1 hide_texts=true}
C {devices/lab_wire.sym} 920 220 0 0 {name=l5 lab=D2 hide_texts=true}
C {devices/lab_wire.sym} 1100 220 0 0 {name=l6 lab=D3 hide_texts=true}
C {devices/lab_wire.sym} 1280 220 0 0 {name=l7 lab=DR hide_texts=true}
C {devices/lab_wire.sym} 380 920 0 0 {name=l9 lab=DB hide_texts=true}
C {devices/lab_wire.sym} 560 920 0 0 {name=l10 lab=DV hide_texts=true}
C {devices/lab_pin.sym} 80 700 0 0 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 80 850 0 0 {name=l12 lab=VG}
C {devices/lab_pin.sym} 80 880 0 0 {name=l13 lab=VCAS}
N 0 -100 0 0 {}
N 160 100 160 150 {}
N 200 130 200 350 {}
N 200 320 260 320 {}
N 260 320 260 380 {}
N 240 380 260 380 {}
N 260 380 340 380 {}
N 340 100 340 180 {}
N 340 180 380 180 {}
N 380 130 380 180 {}
N 380 180 380 350 {}
N 200 70 200 0 {}
N 380 70 380 0 {}
N 200 410 200 450 {}
N 380 410 380 450 {}
N 560 70 560 0 {}
N 520 100 520 150 {}
N 520 250 520 180 {}
N 560 130 560 220 {}
N 560 280 560 330 {}
N 560 330 600 330 {}
N 740 70 740 0 {}
N 700 100 700 150 {}
N 700 250 700 180 {}
N 740 130 740 220 {}
N 740 280 740 330 {}
N 740 330 780 330 {}
N 920 70 920 0 {}
N 880 100 880 150 {}
N 880 250 880 180 {}
N 920 130 920 220 {}
N 920 280 920 330 {}
N 920 330 960 330 {}
N 1100 70 1100 0 {}
N 1060 100 1060 150 {}
N 1060 250 1060 180 {}
N 1100 130 1100 220 {}
N 1100 280 1100 330 {}
N 1100 330 1140 330 {}
N 1280 70 1280 0 {}
N 1240 100 1240 150 {}
N 1240 250 1240 180 {}
N 1280 130 1280 220 {}
N 1280 280 1280 330 {}
N 1280 330 1320 330 {}
N 0 150 160 150 {}
N 160 150 1240 150 {}
N 380 180 1240 180 {}
N 0 0 1280 0 {}
N 0 450 380 450 {}
N 380 770 380 700 {}
N 340 800 340 850 {}
N 340 950 340 880 {}
N 380 830 380 920 {}
N 380 980 380 1030 {}
N 380 1030 420 1030 {}
N 560 710 560 700 {}
N 520 800 520 850 {}
N 520 950 520 880 {}
N 560 830 560 920 {}
N 560 980 560 1030 {}
N 560 1030 600 1030 {}
N 80 700 560 700 {}
N 80 850 520 850 {}
N 80 880 520 880 {}
C {devices/lab_pin.sym} 520 740 0 0 {name=l14 lab=VG}
C {devices/lab_pin.sym} 560 770 0 1 {name=l15 lab=MVM}
C {sky130_fd_pr/pfet3_01v8.sym} 1480 750 0 0 {name=MP_INV W=0.84 L=0.35 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1480 850 0 0 {name=MN_INV W=0.42 L=0.15 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1620 800 0 0 {name=MP_CAS W=0.42 L=1 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1740 800 0 0 {name=MN_NB W=0.42 L=1 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 700 0 1 {name=l16 lab=VDD}
C {devices/lab_pin.sym} 1500 900 0 1 {name=l17 lab=VSS}
C {devices/lab_wire.sym} 1560 800 0 0 {name=l18 lab=PDN}
C {devices/lab_pin.sym} 1640 740 0 1 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 1640 860 0 1 {name=l20 lab=VCAS}
C {devices/lab_pin.sym} 1720 800 0 0 {name=l21 lab=PD}
C {devices/lab_pin.sym} 1760 740 0 1 {name=l22 lab=NB}
C {devices/lab_pin.sym} 1760 860 0 1 {name=l23 lab=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 1460 1000 0 0 {name=MN_D0 W=0.42 L=1 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1440 1000 0 0 {name=l24 lab=PD}
C {devices/lab_pin.sym} 1480 940 0 1 {name=l25 lab=D0}
C {sky130_fd_pr/nfet3_01v8.sym} 1560 1000 0 0 {name=MN_D1 W=0.42 L=1 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1540 1000 0 0 {name=l26 lab=PD}
C {devices/lab_pin.sym} 1580 940 0 1 {name=l27 lab=D1}
C {sky130_fd_pr/nfet3_01v8.sym} 1660 1000 0 0 {name=MN_D2 W=0.42 L=1 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1640 1000 0 0 {name=l28 lab=PD}
C {devices/lab_pin.sym} 1680 940 0 1 {name=l29 lab=D2}
C {sky130_fd_pr/nfet3_01v8.sym} 1760 1000 0 0 {name=MN_D3 W=0.42 L=1 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1740 1000 0 0 {name=l30 lab=PD}
C {devices/lab_pin.sym} 1780 940 0 1 {name=l31 lab=D3}
C {sky130_fd_pr/nfet3_01v8.sym} 1860 1000 0 0 {name=MN_DR W=0.42 L=1 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 1000 0 0 {name=l32 lab=PD}
C {devices/lab_pin.sym} 1880 940 0 1 {name=l33 lab=DR}
C {devices/lab_pin.sym} 1880 1060 0 1 {name=l34 lab=VSS}
N 1400 800 1460 800 {}
N 1460 750 1460 850 {}
N 1500 720 1500 700 {}
N 1500 780 1500 820 {}
N 1500 880 1500 900 {}
N 1500 800 1600 800 {}
N 1640 770 1640 740 {}
N 1640 830 1640 860 {}
N 1760 770 1760 740 {}
N 1760 830 1760 860 {}
N 1480 970 1480 940 {}
N 1480 1030 1480 1060 {}
N 1580 970 1580 940 {}
N 1580 1030 1580 1060 {}
N 1680 970 1680 940 {}
N 1680 1030 1680 1060 {}
N 1780 970 1780 940 {}
N 1780 1030 1780 1060 {}
N 1880 970 1880 940 {}
N 1880 1030 1880 1060 {}
N 1480 1060 1880 1060 {}
