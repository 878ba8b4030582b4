v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {core} 60 -100 0 0 0.45 0.45 {}
T {core pair and tap, long for matching} 520 -60 0 0 0.25 0.25 {}
T {dominant pole, far under the ota's mirror pole} 380 -30 0 0 0.25 0.25 {}
T {sets vt ln 8 over rp, in four units of 7.77 um
with the value of one unit of 31 um} 660 290 0 0 0.25 0.25 {}
T {q8, eight units} 1000 580 0 0 0.25 0.25 {}
T {ota} 1580 -100 0 0 0.45 0.45 {}
T {tail bias copy, a quarter of the tap} 1420 520 0 0 0.25 0.25 {}
T {ota load, long for offset, wide enough
to carry half of any tail, so the tap
cannot hold a high-current state} 1740 -90 0 0 0.25 0.25 {}
T {ota input pair, 160 um^2 each for offset} 1720 470 0 0 0.25 0.25 {}
T {start-up} 60 740 0 0 0.45 0.45 {}
T {start-up sense, as wide as a tap device;
a wider one stops the kick earlier but
slows the start at fs, 85 C} 280 812 0 0 0.25 0.25 {}
T {long pull-down, three wells} 300 1060 0 0 0.25 0.25 {}
T {each clamp device has its own well, so that the sense node
stays below the kick gate's threshold while the cell is off,
even at ss and -40 C} 180 1270 0 0 0.25 0.25 {}
C {devices/iopin.sym} 0 -100 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 620 0 1 {name=p2 lab=VSS}
C {devices/opin.sym} 860 200 0 0 {name=p3 lab=IPTAT}
C {devices/ipin.sym} 400 180 0 0 {name=p4 lab=GATE}
C {devices/opin.sym} 2040 175 0 0 {name=p5 lab=GO}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 300 100 0 1 {name=MA W=2 L=4 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 600 100 0 0 {name=MB W=2 L=4 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 780 100 0 0 {name=MO W=2 L=4 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 40 2 1 {name=C1 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 260 400 0 0 {name=Q1 model=pnp_05v5_W0p68L0p68 m=1 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po.sym} 620 250 0 0 {name=RP[3:0] W=0.35 L=7.77 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/pnp_05v5.sym} 600 400 0 0 {name=Q8A model=pnp_05v5_W0p68L0p68 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 780 400 0 0 {name=Q8B model=pnp_05v5_W0p68L0p68 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 960 400 0 0 {name=Q8C model=pnp_05v5_W0p68L0p68 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 1140 400 0 0 {name=Q8D model=pnp_05v5_W0p68L0p68 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 600 530 0 0 {name=Q8E model=pnp_05v5_W0p68L0p68 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 780 530 0 0 {name=Q8F model=pnp_05v5_W0p68L0p68 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 960 530 0 0 {name=Q8G model=pnp_05v5_W0p68L0p68 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 1140 530 0 0 {name=Q8H model=pnp_05v5_W0p68L0p68 m=1 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1500 100 0 0 {name=M6 W=0.5 L=4 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1540 380 0 1 {name=M7 W=1 L=4 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1760 100 0 1 {name=M3 W=2.5 L=20 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1900 100 0 0 {name=M4 W=2.5 L=20 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1720 250 0 0 {name=M1 W=20 L=8 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1940 250 0 1 {name=M2 W=20 L=8 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1810 380 0 0 {name=M5 W=1 L=4 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 180 900 0 0 {name=M8 W=2 L=4 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 180 1010 0 0 {name=M9 W=0.42 L=20 body=SENSE nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 180 1100 0 0 {name=M10 W=0.42 L=20 body=K1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 180 1190 0 0 {name=M11 W=0.42 L=20 body=K2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_wire.sym} 250 200 0 0 {name=l1 lab=A}
C {devices/lab_wire.sym} 600 195 0 0 {name=l2 lab=B}
C {devices/lab_wire.sym} 700 330 0 0 {name=l3 lab=E8}
C {devices/lab_pin.sym} 1480 100 0 0 {name=l4 lab=GATE}
C {devices/lab_wire.sym} 1560 330 0 0 {name=l5 lab=NB}
C {devices/lab_wire.sym} 1780 160 0 0 {name=l6 lab=D1}
C {devices/lab_pin.sym} 1700 250 0 0 {name=l7 lab=B}
C {devices/lab_pin.sym} 1960 250 0 1 {name=l8 lab=A}
C {devices/lab_wire.sym} 1780 320 0 0 {name=l9 lab=TAIL}
C {devices/lab_pin.sym} 100 800 0 0 {name=l10 lab=VDD}
C {devices/lab_pin.sym} 100 1240 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 160 900 0 0 {name=l12 lab=GATE}
C {devices/lab_wire.sym} 200 1070 0 0 {name=l13 lab=K1 hide_texts=true}
C {devices/lab_wire.sym} 200 1160 0 0 {name=l14 lab=K2 hide_texts=true}
C {devices/lab_wire.sym} 270 955 0 0 {name=l15 lab=SENSE}
N 0 -100 0 0 {}
N 320 100 450 100 {}
N 450 100 580 100 {}
N 280 70 280 0 {}
N 620 70 620 0 {}
N 800 70 800 0 {}
N 450 70 450 100 {}
N 450 10 450 0 {}
N 400 180 450 180 {}
N 450 180 450 165 {}
N 450 165 450 100 {}
N 450 165 760 165 {}
N 760 165 760 100 {}
N 800 130 800 200 {}
N 800 200 860 200 {}
N 280 130 280 200 {}
N 280 200 280 370 {}
N 280 200 240 200 {}
N 240 400 240 620 {}
N 280 430 280 620 {}
N 620 130 620 195 {}
N 620 195 580 195 {}
N 600 250 430 250 {}
N 430 250 430 620 {}
N 560 450 560 620 {}
N 620 330 620 370 {}
N 620 330 800 330 {}
N 800 330 980 330 {}
N 980 330 1160 330 {}
N 1160 330 1300 330 {}
N 800 330 800 370 {}
N 980 330 980 370 {}
N 1160 330 1160 370 {}
N 1300 330 1300 480 {}
N 1300 480 1160 480 {}
N 1160 480 980 480 {}
N 980 480 800 480 {}
N 800 480 620 480 {}
N 620 480 620 500 {}
N 800 480 800 500 {}
N 980 480 980 500 {}
N 1160 480 1160 500 {}
N 580 400 580 450 {}
N 620 430 620 450 {}
N 760 400 760 450 {}
N 800 430 800 450 {}
N 940 400 940 450 {}
N 980 430 980 450 {}
N 1120 400 1120 450 {}
N 1160 430 1160 450 {}
N 560 450 580 450 {}
N 580 450 620 450 {}
N 620 450 760 450 {}
N 760 450 800 450 {}
N 800 450 940 450 {}
N 940 450 980 450 {}
N 980 450 1120 450 {}
N 1120 450 1160 450 {}
N 580 530 580 620 {}
N 620 560 620 620 {}
N 760 530 760 620 {}
N 800 560 800 620 {}
N 940 530 940 620 {}
N 980 560 980 620 {}
N 1120 530 1120 620 {}
N 1160 560 1160 620 {}
N 1520 70 1520 0 {}
N 1740 70 1740 0 {}
N 1920 70 1920 0 {}
N 1520 130 1520 350 {}
N 1520 330 1600 330 {}
N 1600 330 1600 380 {}
N 1560 380 1600 380 {}
N 1600 380 1790 380 {}
N 1780 100 1830 100 {}
N 1830 100 1880 100 {}
N 1830 100 1830 160 {}
N 1830 160 1740 160 {}
N 1740 130 1740 160 {}
N 1740 160 1740 220 {}
N 1920 130 1920 175 {}
N 1920 175 1920 220 {}
N 1920 175 2040 175 {}
N 1740 280 1740 320 {}
N 1740 320 1830 320 {}
N 1830 320 1920 320 {}
N 1920 320 1920 280 {}
N 1830 320 1830 350 {}
N 1520 410 1520 620 {}
N 1830 410 1830 620 {}
N 0 0 1920 0 {}
N 0 620 1830 620 {}
N 200 870 200 800 {}
N 200 930 200 980 {}
N 200 1040 200 1070 {}
N 200 1130 200 1160 {}
N 160 1010 130 1010 {}
N 160 1100 130 1100 {}
N 160 1190 130 1190 {}
N 130 1010 130 1100 {}
N 130 1100 130 1190 {}
N 130 1190 130 1240 {}
N 200 1220 200 1240 {}
N 200 955 500 955 {}
N 100 800 540 800 {}
T {ota tail of the core, two copies of the tap} 940 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1000 100 0 0 {name=MT[1:0] W=2 L=4 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1020 70 1020 0 {}
C {devices/lab_pin.sym} 980 100 0 0 {name=l19 lab=GATE}
C {devices/opin.sym} 1080 200 0 0 {name=p6 lab=ITAIL}
N 1020 130 1020 200 {}
N 1020 200 1080 200 {}
C {devices/lab_pin.sym} 560 220 0 0 {name=l20 lab=B,RPN[2:0]}
N 620 220 560 220 {}
C {devices/lab_pin.sym} 560 280 0 0 {name=l21 lab=RPN[2:0],E8}
N 620 280 560 280 {}
T {kick gate, pd in series with the sense inverter,
so that in power-down nothing drives kick against a clamp} 580 780 0 0 0.25 0.25 {}
T {kick of about 1 uA, so that a wake-up does not start
the core's tail several times too large; three 18 um
units in series, since the models bin nfet_01v8 only
up to 20 um and a 20 um unit fails the operating
point at ss, -40 C} 760 1150 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet3_01v8.sym} 520 875 0 0 {name=M15 W=0.42 L=0.5 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 520 955 0 0 {name=M12 W=0.42 L=0.5 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 520 1065 0 0 {name=M13 W=0.42 L=0.5 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 640 1065 0 0 {name=M16 W=0.42 L=0.5 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 800 1065 0 0 {name=M14[2:0] W=0.42 L=18 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 875 0 0 {name=l22 lab=PD}
C {devices/lab_pin.sym} 620 1065 0 0 {name=l23 lab=PD}
C {devices/lab_wire.sym} 600 1010 0 0 {name=l16 lab=KICK}
C {devices/lab_pin.sym} 820 990 0 1 {name=l17 lab=GO,KN[1:0]}
C {devices/lab_pin.sym} 820 1120 0 1 {name=l31 lab=KN[1:0],VSS}
N 500 955 500 1065 {}
N 540 800 540 845 {}
N 540 905 540 925 {}
C {devices/lab_wire.sym} 540 915 0 1 {name=l30 lab=KS hide_texts=true}
N 540 985 540 1010 {}
N 540 1010 540 1035 {}
N 540 1010 660 1010 {}
N 660 1010 660 1035 {}
N 660 1010 740 1010 {}
N 740 1010 740 1065 {}
N 740 1065 780 1065 {}
N 820 1035 820 990 {}
N 540 1095 540 1240 {}
N 660 1095 660 1240 {}
N 820 1095 820 1120 {}
N 100 1240 660 1240 {}
T {power-down} 1040 740 0 0 0.45 0.45 {}
T {pd inverter} 1060 830 0 0 0.25 0.25 {}
T {holds the gate at the supply,
so every copy of the tap is off} 1320 850 0 0 0.25 0.25 {}
T {takes sense to ground, where the long
pull-down alone leaves it near 0.15 V} 1240 1095 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1160 900 0 0 {name=M19 W=0.42 L=0.5 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1160 1010 0 0 {name=M18 W=0.42 L=0.5 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1280 955 0 0 {name=M20 W=0.42 L=0.5 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1420 1010 0 0 {name=M17 W=0.42 L=0.5 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 800 0 0 {name=l24 lab=VDD}
C {devices/lab_pin.sym} 1060 1100 0 0 {name=l25 lab=VSS}
C {devices/lab_pin.sym} 1300 1030 0 1 {name=l26 lab=GATE}
C {devices/lab_pin.sym} 1440 940 0 1 {name=l27 lab=SENSE}
C {devices/lab_pin.sym} 1400 1010 0 0 {name=l28 lab=PD}
C {devices/lab_wire.sym} 1210 955 0 0 {name=l29 lab=PDN}
N 1060 800 1300 800 {}
N 1180 800 1180 870 {}
N 1300 800 1300 925 {}
N 1140 900 1140 955 {}
N 1140 955 1140 1010 {}
N 1180 930 1180 955 {}
N 1180 955 1180 980 {}
N 1180 955 1260 955 {}
N 1300 985 1300 1030 {}
N 1440 980 1440 940 {}
N 1060 1100 1440 1100 {}
N 1180 1040 1180 1100 {}
N 1440 1040 1440 1100 {}
N 1060 955 1140 955 {}
C {devices/ipin.sym} 1060 955 0 0 {name=p7 lab=PD}
T {ota mirror in power-down and wake-up} 1640 740 0 0 0.45 0.45 {}
T {m21, m22: kick inverter} 1730 1060 0 0 0.25 0.25 {}
T {m23 joins D1 to GO while the kick runs, so that the
mirror starts at the gate's level however long the
power-down was; lvt, since both sit near 0.85 V
at ss, -40 C} 1640 1090 0 0 0.25 0.25 {}
T {m24 holds D1 at the supply in power-down, where M3
and M4 are off; 1 um long for little leakage at the
operating point} 1640 1180 0 0 0.25 0.25 {}
T {m25 takes the tail bias to ground in power-down} 1640 1250 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1680 880 0 0 {name=M21 W=0.42 L=0.5 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1680 990 0 0 {name=M22 W=0.42 L=0.5 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1840 935 0 0 {name=M23 W=1 L=0.5 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1980 880 0 0 {name=M24 W=0.42 L=1 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1980 1020 0 0 {name=M25 W=0.42 L=0.5 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 800 0 0 {name=l40 lab=VDD}
C {devices/lab_pin.sym} 1700 1060 0 0 {name=l41 lab=VSS}
C {devices/lab_pin.sym} 1620 935 0 0 {name=l42 lab=KICK}
C {devices/lab_pin.sym} 1860 880 0 1 {name=l43 lab=D1}
C {devices/lab_pin.sym} 1860 990 0 1 {name=l44 lab=GO}
C {devices/lab_pin.sym} 2000 800 0 1 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 2000 940 0 1 {name=l46 lab=D1}
C {devices/lab_pin.sym} 1960 880 0 0 {name=l47 lab=PDN}
C {devices/lab_pin.sym} 2000 960 0 1 {name=l48 lab=NB}
C {devices/lab_pin.sym} 2000 1080 0 1 {name=l49 lab=VSS}
C {devices/lab_pin.sym} 1960 1020 0 0 {name=l50 lab=PD}
C {devices/lab_wire.sym} 1770 935 0 0 {name=l51 lab=KICKN}
N 1700 800 1700 850 {}
N 1700 1020 1700 1060 {}
N 1660 880 1660 935 {}
N 1660 935 1660 990 {}
N 1620 935 1660 935 {}
N 1700 910 1700 935 {}
N 1700 935 1700 960 {}
N 1700 935 1820 935 {}
N 1860 880 1860 905 {}
N 1860 965 1860 990 {}
N 2000 800 2000 850 {}
N 2000 910 2000 940 {}
N 2000 960 2000 990 {}
N 2000 1050 2000 1080 {}
