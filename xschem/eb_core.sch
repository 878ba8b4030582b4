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
T {load w/l is above half that of the tail, so vgo
can rise at any overdrive, 120 um2 per side, and a
pair of two 32 um2 units per side, for offset; the
tail is one itail, which does not grow with the core's
current (two cost 28 deg of phase margin at ss_cold)} 1450 490 0 0 0.25 0.25 {}
T {injector drive} 1490 585 0 0 0.45 0.45 {}
T {mi enables the injector until va passes vref; misc, ten times
itail switched by mis, pulls vg down fast until mcopy outweighs
msink, near 0.23 of nominal; det is drawn short, since its wiring
once held mis on while vg ran past its final level;
then miw (2 itail) leaves the false states slowly enough that the
release, 0.5 us behind vg, is in time; a bounded current, so a
wake-up at 1.98 V slews vg no faster than a ramp} 1990 1000 0 0 0.25 0.25 {}
T {start-up} 0 815 0 0 0.45 0.45 {}
T {vref is 1/50 unit into four pnp, about
45 mV under va at the operating point} 0 862 0 0 0.25 0.25 {}
T {tail of the release
comparator, 1/2 unit} 450 862 0 0 0.25 0.25 {}
T {release comparator, its pair and tail
wide so that it switches with va near 0.5 V
at 85 C; its output needs no pull-up, since
present holds the injector on below a quarter
of nominal} 670 845 0 0 0.25 0.25 {}
T {bias present} 1470 945 0 0 0.45 0.45 {}
T {1/2 unit into 6 Mohm,
trips near 0.3 of nominal} 1680 950 0 0 0.25 0.25 {}
C {devices/iopin.sym} 0 0 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 760 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} 350 200 0 0 {name=p3 lab=VG}
C {devices/opin.sym} 1910 215 0 0 {name=p4 lab=VGO}
C {devices/ipin.sym} 1450 350 0 0 {name=p5 lab=ITAIL}
C {devices/opin.sym} 2110 1125 0 0 {name=p6 lab=PRESENT}
C {devices/ipin.sym} 2420 105 0 0 {name=p7 lab=PD}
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
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1530 695 0 0 {name=MV1P W=0.42 L=1 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1530 795 0 0 {name=MV1N W=0.42 L=4 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1690 695 0 0 {name=MV2P W=0.42 L=1 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1690 795 0 0 {name=MV2N W=0.42 L=1 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1850 795 0 0 {name=MI W=1 L=1 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 100 1010 0 0 {name=MS2 W=1 L=20 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 100 1140 0 0 {name=QR1 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 265 1140 0 0 {name=QR2 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 100 1260 0 0 {name=QR3 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 265 1260 0 0 {name=QR4 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 490 1010 0 0 {name=MS1U[1:0] W=25 L=20 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 490 1100 0 0 {name=MS1[1:0] W=25 L=20 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 530 1260 0 1 {name=MSD W=4 L=4 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 730 1010 0 1 {name=MSPD W=1 L=4 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 890 1010 0 0 {name=MSPO W=1 L=4 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 690 1140 0 0 {name=MSR W=4 L=2 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 930 1140 0 1 {name=MSA W=4 L=2 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 790 1260 0 0 {name=MST W=4 L=4 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1550 1030 0 0 {name=MP3U[1:0] W=25 L=20 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1550 1090 0 0 {name=MP3[1:0] W=25 L=20 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po.sym} 1570 1160 0 0 {name=RP1 W=0.35 L=203 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 1570 1230 0 0 {name=RP2 W=0.35 L=203 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 1570 1300 0 0 {name=RP3 W=0.35 L=203 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 1570 1370 0 0 {name=RP4 W=0.35 L=203 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/pfet3_01v8.sym} 1750 1070 0 0 {name=MB1P W=0.42 L=1 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1750 1180 0 0 {name=MB1N W=0.42 L=1 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1900 1070 0 0 {name=MB2P W=0.42 L=1 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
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
C {devices/lab_wire.sym} 950 1075 0 0 {name=l40 lab=SO}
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
N 1710 825 1710 865 {}
N 1550 745 1670 745 {}
N 1710 745 1810 745 {}
N 1810 745 1810 795 {}
N 1810 795 1830 795 {}
N 1870 765 1870 215 {}
N 1870 825 1870 870 {}
N 1550 865 1710 865 {}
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
N 960 1075 910 1075 {}
N 120 980 120 940 {}
N 510 980 510 940 {}
N 710 980 710 940 {}
N 910 980 910 940 {}
N 120 940 910 940 {}
N 40 1360 810 1360 {}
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
N 1920 1210 1920 1420 {}
N 1570 1125 1730 1125 {}
N 1770 1125 1880 1125 {}
N 1920 1125 2110 1125 {}
N 2050 1125 2050 1150 {}
N 2050 1210 2050 1420 {}
N 1570 1000 1770 1000 {}
N 1520 1420 2050 1420 {}
C {devices/lab_wire.sym} 280 105 0 0 {name=l53 lab=MA}
C {devices/lab_wire.sym} 500 105 0 0 {name=l54 lab=MB}
C {devices/lab_wire.sym} 510 1055 0 0 {name=l55 lab=MSC}
C {devices/lab_pin.sym} 1570 1060 0 1 {name=l56 lab=MPS}
C {devices/lab_pin.sym} 470 1100 0 0 {name=l57 lab=VG}
C {devices/lab_pin.sym} 800 420 0 0 {name=l58 lab=VSS}
C {devices/lab_wire.sym} 720 410 0 0 {name=l59 lab=RC3 hide_texts=true}
N 1870 870 2170 870 {}
N 2020 870 2020 890 {}
N 2170 870 2170 890 {}
C {devices/lab_wire.sym} 1950 870 0 0 {name=l60 lab=INJS}
C {sky130_fd_pr/nfet3_01v8.sym} 2000 920 0 0 {name=MIW W=4 L=8 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2150 920 0 0 {name=MIS W=1 L=1 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 920 0 0 {name=l61 lab=ITAIL}
C {devices/lab_pin.sym} 2130 920 0 0 {name=l62 lab=DETN}
N 2020 950 2020 980 {}
C {devices/lab_pin.sym} 2020 980 0 0 {name=l63 lab=VSS}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 2000 650 0 0 {name=MCOPY W=4 L=8 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2000 760 0 0 {name=MSINK W=0.42 L=16 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 2150 650 0 0 {name=MINVP W=0.42 L=1 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2150 760 0 0 {name=MINVN W=0.42 L=1 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 650 0 0 {name=l64 lab=VG}
C {devices/lab_pin.sym} 1980 760 0 0 {name=l65 lab=ITAIL}
N 2020 680 2020 705 {}
N 2020 705 2020 730 {}
N 2020 705 2130 705 {}
N 2130 650 2130 705 {}
N 2130 705 2130 760 {}
N 2170 680 2170 705 {}
N 2170 705 2170 730 {}
N 2170 705 2230 705 {}
C {devices/lab_wire.sym} 2060 705 0 0 {name=l66 lab=DET}
C {devices/lab_pin.sym} 2230 705 0 1 {name=l67 lab=DETN}
N 2020 620 2020 600 {}
N 2170 620 2170 600 {}
N 2020 600 2170 600 {}
C {devices/lab_pin.sym} 2020 600 0 0 {name=l68 lab=VDD}
N 2020 790 2020 810 {}
N 2170 790 2170 810 {}
N 2020 810 2170 810 {}
C {devices/lab_pin.sym} 2020 810 0 0 {name=l69 lab=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 1630 920 0 0 {name=MVF W=0.42 L=0.5 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1650 890 1650 870 {}
C {devices/lab_pin.sym} 1650 870 0 0 {name=l70 lab=SON}
C {devices/lab_pin.sym} 1610 920 0 0 {name=l71 lab=PSN}
C {devices/lab_pin.sym} 1650 950 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 1990 460 0 0 {name=MBS W=2 L=1 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1990 330 0 0 {name=MBD W=1 L=1 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 2110 330 0 0 {name=MBU W=8 L=1 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2010 360 2010 395 {}
N 2010 395 2010 430 {}
N 1970 330 1970 395 {}
N 1970 395 2010 395 {}
N 2010 395 2090 395 {}
N 2090 395 2090 330 {}
C {devices/lab_wire.sym} 2050 395 0 0 {name=l73 lab=BOOST}
C {devices/lab_pin.sym} 1970 460 0 0 {name=l74 lab=TAIL}
C {devices/lab_pin.sym} 2010 490 0 0 {name=l75 lab=VSS}
N 2010 300 2010 280 {}
N 2130 300 2130 280 {}
N 2010 280 2130 280 {}
C {devices/lab_pin.sym} 2010 280 0 0 {name=l76 lab=VDD}
N 2130 360 2130 380 {}
C {devices/lab_pin.sym} 2130 380 0 1 {name=l77 lab=VGO}
T {overdrive recovery} 1950 235 0 0 0.45 0.45 {}
T {off at the operating point (tail under 0.25 V);
with vb near the rail mbu lifts vg at tens of uA} 1940 500 0 0 0.25 0.25 {}
T {start-up detector} 1940 550 0 0 0.45 0.45 {}
C {devices/lab_pin.sym} 1920 1040 0 1 {name=l78 lab=PRU}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 2180 1280 0 0 {name=MB2S W=1 L=8 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2200 1250 0 1 {name=l79 lab=VDD}
C {devices/lab_pin.sym} 2160 1280 0 0 {name=l80 lab=VG}
C {devices/lab_pin.sym} 2200 1310 0 1 {name=l81 lab=PRU}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2050 1180 0 0 {name=CP model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
T {mb2s limits the pull-up to a copy of vg,
so cp delays the rise of present by 3.5 to 7 us,
until the comparator's first stage has settled;
mb2n still discharges it within 0.1 us} 1700 1440 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 1710 665 0 0 {name=l101 lab=INJP}
C {devices/lab_pin.sym} 2170 950 0 0 {name=l102 lab=ISTR}
C {sky130_fd_pr/nfet3_01v8.sym} 2420 960 0 0 {name=MISC[1:0] W=10 L=8 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2440 930 0 1 {name=l103 lab=ISTR}
C {devices/lab_pin.sym} 2400 960 0 0 {name=l104 lab=ITAIL}
C {devices/lab_pin.sym} 2440 990 0 1 {name=l105 lab=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} 2480 60 0 0 {name=MPDP W=0.42 L=1 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2480 150 0 0 {name=MPDN W=0.42 L=1 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2420 105 2460 105 {}
N 2460 60 2460 150 {}
N 2500 90 2500 120 {}
N 2500 105 2560 105 {}
C {devices/lab_pin.sym} 2560 105 0 1 {name=l106 lab=PDN}
C {devices/lab_pin.sym} 2500 30 0 1 {name=l107 lab=VDD}
C {devices/lab_pin.sym} 2500 180 0 1 {name=l108 lab=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} 2440 300 0 0 {name=MGU W=2 L=0.5 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 300 0 0 {name=l109 lab=PDN}
C {devices/lab_pin.sym} 2460 270 0 1 {name=l110 lab=VDD}
C {devices/lab_pin.sym} 2460 330 0 1 {name=l111 lab=VG}
C {sky130_fd_pr/pfet3_01v8.sym} 2700 300 0 0 {name=MDU W=0.42 L=0.5 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2680 300 0 0 {name=l112 lab=PDN}
C {devices/lab_pin.sym} 2720 270 0 1 {name=l113 lab=VDD}
C {devices/lab_pin.sym} 2720 330 0 1 {name=l114 lab=DET}
C {sky130_fd_pr/pfet3_01v8.sym} 2960 300 0 0 {name=MSU W=0.42 L=0.5 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2940 300 0 0 {name=l115 lab=PDN}
C {devices/lab_pin.sym} 2980 270 0 1 {name=l116 lab=VDD}
C {devices/lab_pin.sym} 2980 330 0 1 {name=l117 lab=SO}
C {sky130_fd_pr/pfet3_01v8.sym} 2700 620 0 0 {name=MBP W=0.42 L=0.5 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2680 620 0 0 {name=l118 lab=PDN}
C {devices/lab_pin.sym} 2720 590 0 1 {name=l119 lab=VDD}
C {devices/lab_pin.sym} 2720 650 0 1 {name=l120 lab=BOOST}
C {sky130_fd_pr/nfet3_01v8.sym} 2440 480 0 0 {name=MTI W=1 L=0.5 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 480 0 0 {name=l121 lab=PD}
C {devices/lab_pin.sym} 2460 450 0 1 {name=l122 lab=ITAIL}
C {devices/lab_pin.sym} 2460 510 0 1 {name=l123 lab=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 2700 480 0 0 {name=MTT W=0.42 L=0.5 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2680 480 0 0 {name=l124 lab=PD}
C {devices/lab_pin.sym} 2720 450 0 1 {name=l125 lab=TAIL}
C {devices/lab_pin.sym} 2720 510 0 1 {name=l126 lab=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 2960 480 0 0 {name=MPR W=1 L=0.5 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2940 480 0 0 {name=l127 lab=PD}
C {devices/lab_pin.sym} 2980 450 0 1 {name=l128 lab=PRESENT}
C {devices/lab_pin.sym} 2980 510 0 1 {name=l129 lab=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 2960 620 0 0 {name=MV2R W=0.42 L=1 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2940 620 0 0 {name=l130 lab=PD}
C {devices/lab_pin.sym} 2980 590 0 1 {name=l131 lab=INJ}
C {devices/lab_pin.sym} 2980 650 0 1 {name=l132 lab=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 2700 1000 0 0 {name=MSCD W=0.42 L=0.5 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2680 1000 0 0 {name=l133 lab=PD}
C {devices/lab_pin.sym} 2720 970 0 1 {name=l134 lab=SC}
C {devices/lab_pin.sym} 2720 1030 0 1 {name=l135 lab=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 2960 1000 0 0 {name=MVRD W=0.42 L=0.5 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2940 1000 0 0 {name=l136 lab=PD}
C {devices/lab_pin.sym} 2980 970 0 1 {name=l137 lab=VREF}
C {devices/lab_pin.sym} 2980 1030 0 1 {name=l138 lab=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} 2440 620 0 0 {name=MV2Q W=0.42 L=1 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 620 0 0 {name=l139 lab=PD}
C {devices/lab_pin.sym} 2460 590 0 1 {name=l140 lab=VDD}
C {devices/lab_pin.sym} 2460 650 0 1 {name=l141 lab=INJP}
T {mv1p is lvt so that son rises within a us of the
release at 0.93 V and -40 C; mv1n, long, lets it read
so at 0.86 V (fs, 85 C) as released} 1180 800 0 0 0.25 0.25 {}
T {power-down} 2400 -90 0 0 0.45 0.45 {}
T {pull-ups on pdn and pull-downs on pd give every
node that sets a current a rail, vg pulled high turns
off the core and every copy, present falls at once} 2400 -40 0 0 0.25 0.25 {}
T {mv2q and mv2r make the injector's last stage a nor
of son and pd, so inj falls through its own pull-down} 2400 700 0 0 0.25 0.25 {}
