v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {stage 1} 100 -100 0 0 0.45 0.45 {}
T {own well, no body effect} 420 200 0 0 0.25 0.25 {}
T {pair 16/8, load 8/4: offset about 1.6 mV sigma
at ss, -40 C (2.7 mV with a 2/4 load); a longer
load raises nd and puts the pair in triode at
fs, 85 C, where tail stands only 0.2 V above nd} 420 470 0 0 0.25 0.25 {}
T {bias} 520 -100 0 0 0.45 0.45 {}
T {long l, low leakage copy} 520 -60 0 0 0.25 0.25 {}
T {stage 2} 840 -100 0 0 0.45 0.45 {}
T {short, so its gate loads pb little
and the bias settles on a fast start-up} 780 720 0 0 0.25 0.25 {}
T {lvt, since a stays below the tail
node at low current, ss, -40 C} 840 500 0 0 0.25 0.25 {}
T {pull-down without bias, sized to beat the
off leakage of m3 at ff, 85 C and to lose
to the 0.25 unit load} 940 130 0 0 0.25 0.25 {}
T {gating} 1180 -100 0 0 0.45 0.45 {}
T {long l raises the b threshold} 1280 340 0 0 0.25 0.25 {}
T {lvt so out holds low at low vdd} 1600 370 0 0 0.25 0.25 {}
T {threshold and replica} 0 620 0 0 0.45 0.45 {}
T {a copy of an output's steering switch,
so the replica loses its current with the
outputs when the supply sags} 330 640 0 0 0.25 0.25 {}
T {rrep, four units
as the core's r2a} 170 1130 0 0 0.25 0.25 {}
T {q1 takes m20's 1 uA as well, about 300 times
the core diode's density, so k x vbe falls
with temperature as rrep does} 300 1020 0 0 0.25 0.25 {}
T {r1 of 6 units of 95.65 um, r3 of
16 of 92.405 um, r5 of 2 of 65.385 um} 780 860 0 0 0.25 0.25 {}
T {vth is a fixed tap with no switch in its path.
m16 shorts r5 while out is high, from ground, so it
keeps its drive at the lowest supply that raises out;
a pass switch into vth lost it near 1 V and left vth
floating through a brown-out} 940 1000 0 0 0.25 0.25 {}
C {devices/iopin.sym} 0 -100 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 600 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} 500 345 0 0 {name=p3 lab=IB}
C {devices/ipin.sym} 300 820 0 0 {name=p4 lab=IV}
C {devices/ipin.sym} 60 700 0 0 {name=p5 lab=IREP}
C {devices/ipin.sym} 1140 480 0 0 {name=p6 lab=EN}
C {devices/opin.sym} 1680 200 0 0 {name=p7 lab=OUT}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 260 100 0 1 {name=M2 W=2 L=8 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 100 250 0 0 {name=M7 W=16 L=8 body=TAIL nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 380 250 0 1 {name=M8 W=16 L=8 body=TAIL nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 140 400 0 1 {name=M10 W=8 L=4 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 340 400 0 0 {name=M11 W=8 L=4 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 680 100 0 0 {name=M1 W=1 L=8 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 600 760 0 0 {name=M20 W=2 L=4 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 730 0 1 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 580 760 0 0 {name=l40 lab=PB}
C {sky130_fd_pr/nfet3_01v8.sym} 680 400 0 0 {name=M15 W=1 L=4 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 580 400 0 1 {name=M9 W=2 L=4 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 880 100 0 0 {name=M3 W=1 L=8 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 880 400 0 0 {name=M12 W=2 L=4 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1020 400 0 0 {name=M13 W=10 L=0.15 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1220 100 0 0 {name=M4 W=0.84 L=0.15 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1220 300 0 0 {name=M18 W=0.42 L=1 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1220 480 0 0 {name=M19 W=0.42 L=1 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1400 100 0 0 {name=M5 W=0.84 L=0.15 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1580 100 0 0 {name=M6 W=0.42 L=0.15 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1580 300 0 0 {name=M14 W=1 L=0.15 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po.sym} 140 890 0 0 {name=R4A W=1.41 L=116.25 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 140 960 0 0 {name=R4B W=1.41 L=116.25 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 140 1030 0 0 {name=R4C W=1.41 L=116.25 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 140 1100 0 0 {name=R4D W=1.41 L=116.25 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/pnp_05v5.sym} 380 950 0 0 {name=Q1 model=pnp_05v5_W0p68L0p68 m=1 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po.sym} 620 890 0 0 {name=R1 W=0.35 L=573.9 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 620 990 0 0 {name=R2 W=0.35 L=30.535 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 620 1090 0 0 {name=R3 W=0.35 L=1478.48 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet3_01v8.sym} 100 760 0 0 {name=MS1 W=1 L=0.15 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 320 760 0 1 {name=MS2 W=1 L=0.25 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 760 0 0 {name=l36 lab=VDD}
C {devices/lab_pin.sym} 340 760 0 1 {name=l37 lab=VSS}
C {devices/lab_wire.sym} 220 805 0 0 {name=l38 lab=REP}
C {sky130_fd_pr/res_xhigh_po.sym} 760 1170 0 0 {name=R5 W=0.35 L=130.77 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet3_01v8.sym} 1000 1170 0 0 {name=M16 W=1 L=0.5 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 1170 0 0 {name=l17 lab=OUT}
C {devices/lab_wire.sym} 700 1140 0 0 {name=l18 lab=TAPH}
C {devices/lab_pin.sym} 760 1220 0 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 1020 1220 0 1 {name=l20 lab=VSS}
C {devices/lab_pin.sym} 720 1170 0 0 {name=l21 lab=VSS}
C {devices/lab_wire.sym} 210 190 0 0 {name=l1 lab=TAIL}
C {devices/lab_pin.sym} 80 250 0 0 {name=l2 lab=VTH}
C {devices/lab_pin.sym} 400 250 0 1 {name=l3 lab=REP}
C {devices/lab_wire.sym} 190 330 0 0 {name=l4 lab=ND}
C {devices/lab_wire.sym} 740 170 0 0 {name=l5 lab=PB}
C {devices/lab_wire.sym} 460 320 0 0 {name=l6 lab=A}
C {devices/lab_wire.sym} 970 250 0 0 {name=l7 lab=B}
C {devices/lab_pin.sym} 1380 100 0 0 {name=l8 lab=EN}
C {devices/lab_wire.sym} 1240 450 0 0 {name=l9 lab=X hide_texts=true}
C {devices/lab_wire.sym} 1340 190 0 0 {name=l10 lab=C}
C {devices/lab_pin.sym} 40 1180 0 0 {name=l11 lab=VSS}
C {devices/lab_wire.sym} 140 920 0 0 {name=l12 lab=RR1 hide_texts=true}
C {devices/lab_wire.sym} 140 990 0 0 {name=l13 lab=RR2 hide_texts=true}
C {devices/lab_wire.sym} 140 1060 0 0 {name=l14 lab=RR3 hide_texts=true}
C {devices/lab_wire.sym} 620 940 0 0 {name=l15 lab=TAPR hide_texts=true}
C {devices/lab_wire.sym} 680 1040 0 0 {name=l16 lab=VTH}
N 0 -100 0 0 {}
N 240 130 240 190 {}
N 120 220 120 190 {}
N 120 190 240 190 {}
N 240 190 360 190 {}
N 360 190 360 220 {}
N 120 280 120 330 {}
N 120 330 120 370 {}
N 120 330 240 330 {}
N 240 330 240 400 {}
N 160 400 240 400 {}
N 240 400 320 400 {}
N 360 280 360 320 {}
N 360 320 360 370 {}
N 120 430 120 600 {}
N 360 430 360 600 {}
N 280 100 660 100 {}
N 660 100 660 170 {}
N 660 170 700 170 {}
N 700 130 700 170 {}
N 700 170 700 370 {}
N 500 345 560 345 {}
N 560 345 560 370 {}
N 560 345 630 345 {}
N 630 345 630 400 {}
N 600 400 630 400 {}
N 630 400 660 400 {}
N 560 430 560 600 {}
N 700 430 700 600 {}
N 700 170 860 170 {}
N 860 170 860 100 {}
N 360 320 820 320 {}
N 820 320 820 400 {}
N 820 400 860 400 {}
N 900 130 900 250 {}
N 900 250 900 370 {}
N 900 250 1040 250 {}
N 1040 250 1040 370 {}
N 1000 400 1000 470 {}
N 1000 470 1040 470 {}
N 1040 430 1040 470 {}
N 1040 470 1040 600 {}
N 900 430 900 600 {}
N 1200 100 1200 250 {}
N 1200 250 1200 300 {}
N 1040 250 1200 250 {}
N 1140 480 1200 480 {}
N 1240 130 1240 190 {}
N 1240 190 1240 270 {}
N 1240 190 1420 190 {}
N 1420 190 1420 130 {}
N 1240 330 1240 450 {}
N 1240 510 1240 600 {}
N 1420 190 1560 190 {}
N 1560 100 1560 190 {}
N 1560 190 1560 300 {}
N 1600 130 1600 200 {}
N 1600 200 1600 270 {}
N 1600 200 1680 200 {}
N 1600 330 1600 600 {}
N 240 70 240 0 {}
N 700 70 700 0 {}
N 900 70 900 0 {}
N 1240 70 1240 0 {}
N 1420 70 1420 0 {}
N 1600 70 1600 0 {}
N 0 0 1600 0 {}
N 0 600 1600 600 {}
N 120 890 100 890 {}
N 120 960 100 960 {}
N 140 920 140 930 {}
N 120 1030 100 1030 {}
N 140 990 140 1000 {}
N 120 1100 100 1100 {}
N 140 1060 140 1070 {}
N 60 700 120 700 {}
N 120 700 300 700 {}
N 120 700 120 730 {}
N 300 700 300 730 {}
N 120 790 120 805 {}
N 300 790 300 805 {}
N 120 805 140 805 {}
N 140 805 300 805 {}
N 140 805 140 860 {}
N 140 1130 140 1180 {}
N 100 890 100 1180 {}
N 300 820 400 820 {}
N 400 820 620 820 {}
N 620 790 620 820 {}
N 620 820 620 860 {}
N 400 820 400 920 {}
N 360 950 360 1180 {}
N 400 980 400 1180 {}
N 620 920 620 960 {}
N 620 1020 620 1060 {}
N 600 890 575 890 {}
N 600 990 575 990 {}
N 600 1090 575 1090 {}
N 575 890 575 1180 {}
N 620 1040 700 1040 {}
N 40 1180 620 1180 {}
N 620 1120 620 1140 {}
N 620 1140 760 1140 {}
N 760 1140 1020 1140 {}
N 760 1200 760 1220 {}
N 1020 1200 1020 1220 {}
N 740 1170 720 1170 {}
