v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {core} 0 -90 0 0 0.45 0.45 {}
T {each finger a stack of two 25/20 devices,
4000 um2 a side, which halves the split
that sets the drift tail at ss, -40 C} 620 100 0 0 0.25 0.25 {}
T {r2a and r2b are 4 units each and r1 is 3 and
a 14 um piece, in one unit of 164 um2, with
the ratio set for equal drift at -40 and 85 C} 920 255 0 0 0.25 0.25 {}
T {diodes 1:8, with q1 in the
centre of the 3x3 array} 920 405 0 0 0.25 0.25 {}
T {ota} 1490 -90 0 0 0.45 0.45 {}
T {load w/l is above half that of the tail copy, so
vgo can rise at any overdrive, and the load has
120 um2 per side for offset
pair of two 32 um2 units per side against
the ota's offset, tail at the whole 0.5 uA copy
so that it slews the large gate of the core pair} 1450 490 0 0 0.25 0.25 {}
T {injector drive} 1490 585 0 0 0.45 0.45 {}
T {mi pulls vg down from the rail until va passes vref,
about 5 uA, and the two inverters hold it fully off
at the operating point} 1450 880 0 0 0.25 0.25 {}
T {start-up} 0 815 0 0 0.45 0.45 {}
T {vref is 1/50 unit into four pnp, about
45 mV under va at the operating point} 0 862 0 0 0.25 0.25 {}
T {tail of the release
comparator, 1/2 unit} 450 862 0 0 0.25 0.25 {}
T {release comparator} 670 862 0 0 0.25 0.25 {}
T {reference-free pull-up of so, ten long devices
in series for tens of nA, which hold so high
while the core carries nothing, and the 1/2 unit
tail overrides them once it flows} 1040 845 0 0 0.25 0.25 {}
T {bias present} 1470 945 0 0 0.45 0.45 {}
T {1/2 unit into 6 Mohm,
trips near 0.3 of nominal} 1680 950 0 0 0.25 0.25 {}
C {devices/iopin.sym} 0 0 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 760 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} 350 200 0 0 {name=p3 lab=VG}
C {devices/opin.sym} 1910 215 0 0 {name=p4 lab=VGO}
C {devices/ipin.sym} 1450 350 0 0 {name=p5 lab=ITAIL}
C {devices/opin.sym} 1960 1125 0 0 {name=p6 lab=PRESENT}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 300 150 0 1 {name=MP1[3:0] W=25 L=20 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 300 60 0 1 {name=MP1U[3:0] W=25 L=20 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 480 150 0 0 {name=MP2[3:0] W=25 L=20 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 480 60 0 0 {name=MP2U[3:0] W=25 L=20 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po.sym} 100 280 0 0 {name=R2A1 W=1.41 L=116.25 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 100 350 0 0 {name=R2A2 W=1.41 L=116.25 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 100 420 0 0 {name=R2A3 W=1.41 L=116.25 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 100 490 0 0 {name=R2A4 W=1.41 L=116.25 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/pnp_05v5.sym} 260 560 0 0 {name=Q1 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po.sym} 500 280 0 0 {name=R2B1 W=1.41 L=116.25 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 500 350 0 0 {name=R2B2 W=1.41 L=116.25 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 500 420 0 0 {name=R2B3 W=1.41 L=116.25 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 500 490 0 0 {name=R2B4 W=1.41 L=116.25 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 700 280 0 0 {name=R11 W=1.41 L=116.25 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 700 350 0 0 {name=R12 W=1.41 L=116.25 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 700 420 0 0 {name=R13 W=1.41 L=116.25 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 820 420 0 0 {name=R14 W=1.41 L=14 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/pnp_05v5.sym} 780 560 0 0 {name=Q8A model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 945 560 0 0 {name=Q8B model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 1110 560 0 0 {name=Q8C model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 1275 560 0 0 {name=Q8D model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 780 680 0 0 {name=Q8E model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 945 680 0 0 {name=Q8F model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 1110 680 0 0 {name=Q8G model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 1275 680 0 0 {name=Q8H model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1590 150 0 1 {name=ML1[1:0] W=3 L=20 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1750 150 0 0 {name=ML2[1:0] W=3 L=20 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1550 280 0 0 {name=MN1[1:0] W=4 L=8 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1790 280 0 1 {name=MN2[1:0] W=4 L=8 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1650 400 0 0 {name=MNT W=2 L=8 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1550 400 0 1 {name=MND W=2 L=8 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1530 695 0 0 {name=MV1P W=0.42 L=1 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1530 795 0 0 {name=MV1N W=0.42 L=4 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1690 695 0 0 {name=MV2P W=0.42 L=1 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1690 795 0 0 {name=MV2N W=0.42 L=1 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1850 795 0 0 {name=MI W=0.42 L=8 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 100 1010 0 0 {name=MS2 W=1 L=20 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 100 1140 0 0 {name=QR1 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 265 1140 0 0 {name=QR2 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 100 1260 0 0 {name=QR3 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 265 1260 0 0 {name=QR4 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 490 1010 0 0 {name=MS1U[1:0] W=25 L=20 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 490 1100 0 0 {name=MS1[1:0] W=25 L=20 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 530 1260 0 1 {name=MSD W=1 L=8 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 730 1010 0 1 {name=MSPD W=1 L=4 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 890 1010 0 0 {name=MSPO W=1 L=4 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 690 1140 0 0 {name=MSR W=1 L=4 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 930 1140 0 1 {name=MSA W=1 L=4 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 790 1260 0 0 {name=MST W=1 L=8 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1270 1010 0 0 {name=MSU1 W=0.42 L=20 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1270 1080 0 0 {name=MSU2 W=0.42 L=20 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1270 1150 0 0 {name=MSU3 W=0.42 L=20 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1270 1220 0 0 {name=MSU4 W=0.42 L=20 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1270 1290 0 0 {name=MSU5 W=0.42 L=20 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1150 1010 0 1 {name=MSU6 W=0.42 L=20 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1150 1080 0 1 {name=MSU7 W=0.42 L=20 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1150 1150 0 1 {name=MSU8 W=0.42 L=20 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1150 1220 0 1 {name=MSU9 W=0.42 L=20 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1150 1290 0 1 {name=MSU10 W=0.42 L=20 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1550 1030 0 0 {name=MP3U[1:0] W=25 L=20 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1550 1090 0 0 {name=MP3[1:0] W=25 L=20 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po.sym} 1570 1160 0 0 {name=RP1 W=0.35 L=203 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 1570 1230 0 0 {name=RP2 W=0.35 L=203 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 1570 1300 0 0 {name=RP3 W=0.35 L=203 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 1570 1370 0 0 {name=RP4 W=0.35 L=203 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/pfet3_01v8.sym} 1750 1070 0 0 {name=MB1P W=0.42 L=1 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1750 1180 0 0 {name=MB1N W=0.42 L=1 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1900 1070 0 0 {name=MB2P W=0.42 L=0.5 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1900 1180 0 0 {name=MB2N W=0.42 L=0.5 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_wire.sym} 100 310 0 0 {name=l1 lab=RA1 hide_texts=true}
C {devices/lab_wire.sym} 100 380 0 0 {name=l2 lab=RA2 hide_texts=true}
C {devices/lab_wire.sym} 100 450 0 0 {name=l3 lab=RA3 hide_texts=true}
C {devices/lab_wire.sym} 250 220 0 0 {name=l4 lab=VA}
C {devices/lab_wire.sym} 500 310 0 0 {name=l5 lab=RB1 hide_texts=true}
C {devices/lab_wire.sym} 500 380 0 0 {name=l6 lab=RB2 hide_texts=true}
C {devices/lab_wire.sym} 500 450 0 0 {name=l7 lab=RB3 hide_texts=true}
C {devices/lab_wire.sym} 700 310 0 0 {name=l8 lab=RC1 hide_texts=true}
C {devices/lab_wire.sym} 700 380 0 0 {name=l9 lab=RC2 hide_texts=true}
C {devices/lab_wire.sym} 680 220 0 0 {name=l10 lab=VB}
C {devices/lab_wire.sym} 775 500 0 0 {name=l11 lab=Q8}
C {devices/lab_wire.sym} 1630 210 0 0 {name=l12 lab=O1}
C {devices/lab_pin.sym} 1530 280 0 0 {name=l13 lab=VB}
C {devices/lab_pin.sym} 1810 280 0 1 {name=l14 lab=VA}
C {devices/lab_wire.sym} 1740 340 0 0 {name=l15 lab=TAIL}
C {devices/lab_pin.sym} 1530 470 0 0 {name=l16 lab=VSS}
C {devices/lab_wire.sym} 1665 745 0 0 {name=l17 lab=SON}
C {devices/lab_wire.sym} 1805 745 0 0 {name=l18 lab=INJ}
C {devices/lab_pin.sym} 1480 745 0 0 {name=l19 lab=SO}
C {devices/lab_pin.sym} 1550 635 0 0 {name=l20 lab=VDD}
C {devices/lab_pin.sym} 1550 865 0 0 {name=l21 lab=VSS}
C {devices/lab_pin.sym} 80 1010 0 0 {name=l22 lab=VG}
C {devices/lab_pin.sym} 470 1010 0 0 {name=l23 lab=VG}
C {devices/lab_wire.sym} 770 1075 0 0 {name=l24 lab=SOD}
C {devices/lab_wire.sym} 900 1200 0 0 {name=l25 lab=ST}
C {devices/lab_wire.sym} 570 1210 0 0 {name=l26 lab=SC}
C {devices/lab_wire.sym} 640 1080 0 0 {name=l27 lab=VREF}
C {devices/lab_pin.sym} 950 1140 0 1 {name=l28 lab=VA}
C {devices/lab_pin.sym} 1290 1045 0 0 {name=l29 lab=SU1 text_size_0=0.2}
C {devices/lab_pin.sym} 1290 1115 0 0 {name=l30 lab=SU2 text_size_0=0.2}
C {devices/lab_pin.sym} 1290 1185 0 0 {name=l31 lab=SU3 text_size_0=0.2}
C {devices/lab_pin.sym} 1290 1255 0 0 {name=l32 lab=SU4 text_size_0=0.2}
C {devices/lab_pin.sym} 1130 1045 0 1 {name=l33 lab=SU6 text_size_0=0.2}
C {devices/lab_pin.sym} 1130 1115 0 1 {name=l34 lab=SU7 text_size_0=0.2}
C {devices/lab_pin.sym} 1130 1185 0 1 {name=l35 lab=SU8 text_size_0=0.2}
C {devices/lab_pin.sym} 1130 1255 0 1 {name=l36 lab=SU9 text_size_0=0.2}
C {devices/lab_pin.sym} 1290 1340 0 0 {name=l37 lab=SU5}
C {devices/lab_pin.sym} 1130 960 0 1 {name=l38 lab=SU5}
C {devices/lab_pin.sym} 1290 960 0 0 {name=l39 lab=VDD}
C {devices/lab_wire.sym} 1010 1075 0 0 {name=l40 lab=SO}
C {devices/lab_pin.sym} 120 940 0 0 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 40 1360 0 0 {name=l42 lab=VSS}
C {devices/lab_pin.sym} 1530 1030 0 0 {name=l43 lab=VG}
C {devices/lab_pin.sym} 1530 1090 0 0 {name=l52 lab=VG}
C {devices/lab_wire.sym} 1570 1190 0 0 {name=l44 lab=RP1 hide_texts=true}
C {devices/lab_wire.sym} 1570 1260 0 0 {name=l45 lab=RP2 hide_texts=true}
C {devices/lab_wire.sym} 1570 1330 0 0 {name=l46 lab=RP3 hide_texts=true}
C {devices/lab_wire.sym} 1725 1125 0 0 {name=l47 lab=PS}
C {devices/lab_wire.sym} 1875 1125 0 0 {name=l48 lab=PSN}
C {devices/lab_pin.sym} 1570 1000 0 0 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 1520 1420 0 0 {name=l50 lab=VSS}
N 320 150 460 150 {}
N 350 200 390 200 {}
N 390 200 390 150 {}
N 280 180 280 220 {}
N 500 180 500 220 {}
N 100 310 100 320 {}
N 100 380 100 390 {}
N 100 450 100 460 {}
N 280 220 100 220 {}
N 100 220 100 250 {}
N 100 520 100 760 {}
N 80 280 50 280 {}
N 80 350 50 350 {}
N 80 420 50 420 {}
N 80 490 50 490 {}
N 50 280 50 760 {}
N 280 220 280 530 {}
N 240 560 240 760 {}
N 280 590 280 760 {}
N 500 310 500 320 {}
N 500 380 500 390 {}
N 500 450 500 460 {}
N 500 220 500 250 {}
N 500 520 500 760 {}
N 480 280 450 280 {}
N 480 350 450 350 {}
N 480 420 450 420 {}
N 480 490 450 490 {}
N 450 280 450 760 {}
N 700 310 700 320 {}
N 700 380 700 390 {}
N 500 220 700 220 {}
N 700 220 700 250 {}
N 680 280 650 280 {}
N 680 350 650 350 {}
N 680 420 650 420 {}
N 650 280 650 760 {}
N 700 450 720 450 {}
N 720 450 720 370 {}
N 720 370 820 370 {}
N 820 370 820 390 {}
N 820 450 820 500 {}
N 730 500 820 500 {}
N 820 500 1295 500 {}
N 800 500 800 530 {}
N 965 500 965 530 {}
N 1130 500 1130 530 {}
N 1295 500 1295 530 {}
N 730 500 730 630 {}
N 730 630 1295 630 {}
N 800 630 800 650 {}
N 965 630 965 650 {}
N 1130 630 1130 650 {}
N 1295 630 1295 650 {}
N 760 560 760 610 {}
N 800 590 800 610 {}
N 925 560 925 610 {}
N 965 590 965 610 {}
N 1090 560 1090 610 {}
N 1130 590 1130 610 {}
N 1255 560 1255 610 {}
N 1295 590 1295 610 {}
N 760 610 1420 610 {}
N 1420 610 1420 760 {}
N 760 680 760 760 {}
N 800 710 800 760 {}
N 925 680 925 760 {}
N 965 710 965 760 {}
N 1090 680 1090 760 {}
N 1130 710 1130 760 {}
N 1255 680 1255 760 {}
N 1295 710 1295 760 {}
N 280 120 280 90 {}
N 280 30 280 0 {}
N 320 60 460 60 {}
N 390 60 390 150 {}
N 500 120 500 90 {}
N 500 30 500 0 {}
N 0 760 1420 760 {}
N 1610 150 1730 150 {}
N 1570 120 1570 0 {}
N 1770 120 1770 0 {}
N 1570 180 1570 210 {}
N 1640 150 1640 210 {}
N 1640 210 1570 210 {}
N 1570 210 1570 250 {}
N 1770 180 1770 250 {}
N 1570 310 1570 340 {}
N 1570 340 1770 340 {}
N 1770 340 1770 310 {}
N 1670 340 1670 370 {}
N 1570 400 1630 400 {}
N 1530 370 1530 350 {}
N 1530 350 1600 350 {}
N 1600 350 1600 400 {}
N 1450 350 1530 350 {}
N 1530 430 1530 470 {}
N 1530 470 1670 470 {}
N 1670 470 1670 430 {}
N 1770 215 1910 215 {}
N 0 0 1770 0 {}
N 1510 695 1510 795 {}
N 1550 725 1550 765 {}
N 1550 665 1550 635 {}
N 1550 825 1550 865 {}
N 1670 695 1670 795 {}
N 1710 725 1710 765 {}
N 1710 665 1710 635 {}
N 1710 825 1710 865 {}
N 1550 745 1670 745 {}
N 1710 745 1810 745 {}
N 1810 745 1810 795 {}
N 1810 795 1830 795 {}
N 1870 765 1870 215 {}
N 1870 825 1870 865 {}
N 1550 635 1710 635 {}
N 1550 865 1870 865 {}
N 1510 745 1480 745 {}
N 120 1040 120 1080 {}
N 120 1080 120 1110 {}
N 120 1080 285 1080 {}
N 285 1080 285 1110 {}
N 120 1080 60 1080 {}
N 60 1080 60 1210 {}
N 60 1210 285 1210 {}
N 120 1210 120 1230 {}
N 285 1210 285 1230 {}
N 80 1140 80 1190 {}
N 120 1170 120 1190 {}
N 245 1140 245 1190 {}
N 285 1170 285 1190 {}
N 80 1190 415 1190 {}
N 415 1190 415 1360 {}
N 80 1260 80 1360 {}
N 120 1290 120 1360 {}
N 245 1260 245 1360 {}
N 285 1290 285 1360 {}
N 510 1040 510 1070 {}
N 510 1130 510 1230 {}
N 750 1010 870 1010 {}
N 710 1040 710 1110 {}
N 780 1010 780 1075 {}
N 780 1075 710 1075 {}
N 910 1040 910 1110 {}
N 710 1170 710 1200 {}
N 710 1200 910 1200 {}
N 910 1200 910 1170 {}
N 810 1200 810 1230 {}
N 550 1260 770 1260 {}
N 580 1260 580 1210 {}
N 580 1210 510 1210 {}
N 285 1080 650 1080 {}
N 650 1080 650 1140 {}
N 650 1140 670 1140 {}
N 510 1290 510 1360 {}
N 810 1290 810 1360 {}
N 1290 1040 1290 1050 {}
N 1290 1110 1290 1120 {}
N 1290 1180 1290 1190 {}
N 1290 1250 1290 1260 {}
N 1250 1010 1210 1010 {}
N 1250 1080 1210 1080 {}
N 1250 1150 1210 1150 {}
N 1250 1220 1210 1220 {}
N 1250 1290 1210 1290 {}
N 1130 1040 1130 1050 {}
N 1130 1110 1130 1120 {}
N 1130 1180 1130 1190 {}
N 1130 1250 1130 1260 {}
N 1170 1010 1210 1010 {}
N 1170 1080 1210 1080 {}
N 1170 1150 1210 1150 {}
N 1170 1220 1210 1220 {}
N 1170 1290 1210 1290 {}
N 1210 1010 1210 1360 {}
N 1290 1320 1290 1340 {}
N 1130 980 1130 960 {}
N 1290 980 1290 960 {}
N 1130 1320 1130 1335 {}
N 1130 1335 1020 1335 {}
N 1020 1335 1020 1075 {}
N 1020 1075 910 1075 {}
N 120 980 120 940 {}
N 510 980 510 940 {}
N 710 980 710 940 {}
N 910 980 910 940 {}
N 120 940 910 940 {}
N 40 1360 1210 1360 {}
N 1570 1190 1570 1200 {}
N 1570 1260 1570 1270 {}
N 1570 1330 1570 1340 {}
N 1570 1120 1570 1130 {}
N 1570 1400 1570 1420 {}
N 1550 1160 1520 1160 {}
N 1550 1230 1520 1230 {}
N 1550 1300 1520 1300 {}
N 1550 1370 1520 1370 {}
N 1520 1160 1520 1420 {}
N 1730 1070 1730 1180 {}
N 1770 1100 1770 1150 {}
N 1770 1040 1770 1000 {}
N 1770 1210 1770 1420 {}
N 1880 1070 1880 1180 {}
N 1920 1100 1920 1150 {}
N 1920 1040 1920 1000 {}
N 1920 1210 1920 1420 {}
N 1570 1125 1730 1125 {}
N 1770 1125 1880 1125 {}
N 1920 1125 1960 1125 {}
N 1570 1000 1920 1000 {}
N 1520 1420 1920 1420 {}
C {devices/lab_wire.sym} 280 105 0 0 {name=l53 lab=MA}
C {devices/lab_wire.sym} 500 105 0 0 {name=l54 lab=MB}
C {devices/lab_wire.sym} 510 1055 0 0 {name=l55 lab=MSC}
C {devices/lab_pin.sym} 1570 1060 0 1 {name=l56 lab=MPS}
C {devices/lab_pin.sym} 470 1100 0 0 {name=l57 lab=VG}
C {devices/lab_pin.sym} 800 420 0 0 {name=l58 lab=VSS}
C {devices/lab_wire.sym} 720 410 0 0 {name=l59 lab=RC3 hide_texts=true}
