v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {core pair} -20 -120 0 0 0.4 0.4 {}
T {1000 um2 each, split error
0.3% sigma at ss, -40 c} -20 60 0 0 0.25 0.25 {}
T {start-up and bias-present copies} 380 -120 0 0 0.4 0.4 {}
T {tail of the release
comparator, 1/2 unit} 380 60 0 0 0.25 0.25 {}
T {1/50 unit into four pnp,
about 45 mV under va
at the operating point} 580 60 0 0 0.25 0.25 {}
T {1/2 unit into 6 mohm,
trips near 0.3 of nominal} 780 60 0 0 0.25 0.25 {}
T {ota load} 980 -120 0 0 0.4 0.4 {}
T {w/l above half that of the tail copy, so
vgo can rise at any overdrive; 120 um2
for offset} 980 60 0 0 0.25 0.25 {}
T {release comparator load} 1380 -120 0 0 0.4 0.4 {}
T {diodes, 1:8} -20 220 0 0 0.4 0.4 {}
T {q1 sits in the centre of the 3x3 array} -20 360 0 0 0.25 0.25 {}
T {r2a and r2b, 5 units each} -20 520 0 0 0.4 0.4 {}
T {one unit of 131 um2 for r1, r2a and r2b,
ratio set for zero slope near 27 c} -20 660 0 0 0.25 0.25 {}
T {r1, 4 units} -20 820 0 0 0.4 0.4 {}
T {bias-present load} 780 820 0 0 0.4 0.4 {}
T {release reference, 4 units} 1580 820 0 0 0.4 0.4 {}
T {ota} -20 1080 0 0 0.4 0.4 {}
T {pair of 32 um2 each} -20 1260 0 0 0.25 0.25 {}
T {tail at half the 0.5 uA copy} 380 1260 0 0 0.25 0.25 {}
T {release comparator} 780 1080 0 0 0.4 0.4 {}
T {injector} 1580 1080 0 0 0.4 0.4 {}
T {pulls vg down from the rail
until va passes vref, about 5 uA} 1580 1260 0 0 0.25 0.25 {}
T {reference-free pull-up of so} -20 1380 0 0 0.4 0.4 {}
T {ten long devices in series, tens of nA, so that
so is high while the core carries nothing and
the 1/2 unit tail overrides it once it flows} -20 1560 0 0 0.25 0.25 {}
T {bias-present buffer} -20 1680 0 0 0.4 0.4 {}
T {injector drive} 780 1680 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=VG}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=VGO}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=ITAIL}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=PRESENT}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MP1[3:0] W=12.5 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l_mp1_s lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l_mp1_g lab=VG}
C {devices/lab_pin.sym} 20 30 0 1 {name=l_mp1_d lab=VA}
C {devices/lab_pin.sym} 20 0 0 1 {name=l_mp1_b lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=MP2[3:0] W=12.5 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l_mp2_s lab=VDD}
C {devices/lab_pin.sym} 180 0 0 0 {name=l_mp2_g lab=VG}
C {devices/lab_pin.sym} 220 30 0 1 {name=l_mp2_d lab=VB}
C {devices/lab_pin.sym} 220 0 0 1 {name=l_mp2_b lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=MS1[1:0] W=12.5 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l_ms1_s lab=VDD}
C {devices/lab_pin.sym} 380 0 0 0 {name=l_ms1_g lab=VG}
C {devices/lab_pin.sym} 420 30 0 1 {name=l_ms1_d lab=SC}
C {devices/lab_pin.sym} 420 0 0 1 {name=l_ms1_b lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=MS2 W=1 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l_ms2_s lab=VDD}
C {devices/lab_pin.sym} 580 0 0 0 {name=l_ms2_g lab=VG}
C {devices/lab_pin.sym} 620 30 0 1 {name=l_ms2_d lab=VREF}
C {devices/lab_pin.sym} 620 0 0 1 {name=l_ms2_b lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=MP3[1:0] W=12.5 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l_mp3_s lab=VDD}
C {devices/lab_pin.sym} 780 0 0 0 {name=l_mp3_g lab=VG}
C {devices/lab_pin.sym} 820 30 0 1 {name=l_mp3_d lab=PS}
C {devices/lab_pin.sym} 820 0 0 1 {name=l_mp3_b lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 0 0 0 {name=ML1[1:0] W=3 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l_ml1_s lab=VDD}
C {devices/lab_pin.sym} 980 0 0 0 {name=l_ml1_g lab=O1}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l_ml1_d lab=O1}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l_ml1_b lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=ML2[1:0] W=3 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l_ml2_s lab=VDD}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l_ml2_g lab=O1}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l_ml2_d lab=VGO}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l_ml2_b lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 0 0 0 {name=MSPD W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l_mspd_s lab=VDD}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l_mspd_g lab=SOD}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l_mspd_d lab=SOD}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l_mspd_b lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 0 0 0 {name=MSPO W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l_mspo_s lab=VDD}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l_mspo_g lab=SOD}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l_mspo_d lab=SO}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l_mspo_b lab=VDD}
C {sky130_fd_pr/pnp_05v5.sym} 0 300 0 0 {name=Q1 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l_q1_e lab=VA}
C {devices/lab_pin.sym} -20 300 0 0 {name=l_q1_b lab=VSS}
C {devices/lab_pin.sym} 20 330 0 1 {name=l_q1_c lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 200 300 0 0 {name=Q8A model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 220 270 0 1 {name=l_q8a_e lab=Q8}
C {devices/lab_pin.sym} 180 300 0 0 {name=l_q8a_b lab=VSS}
C {devices/lab_pin.sym} 220 330 0 1 {name=l_q8a_c lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 400 300 0 0 {name=Q8B model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 1 {name=l_q8b_e lab=Q8}
C {devices/lab_pin.sym} 380 300 0 0 {name=l_q8b_b lab=VSS}
C {devices/lab_pin.sym} 420 330 0 1 {name=l_q8b_c lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 600 300 0 0 {name=Q8C model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 1 {name=l_q8c_e lab=Q8}
C {devices/lab_pin.sym} 580 300 0 0 {name=l_q8c_b lab=VSS}
C {devices/lab_pin.sym} 620 330 0 1 {name=l_q8c_c lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 800 300 0 0 {name=Q8D model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 1 {name=l_q8d_e lab=Q8}
C {devices/lab_pin.sym} 780 300 0 0 {name=l_q8d_b lab=VSS}
C {devices/lab_pin.sym} 820 330 0 1 {name=l_q8d_c lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 1000 300 0 0 {name=Q8E model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1020 270 0 1 {name=l_q8e_e lab=Q8}
C {devices/lab_pin.sym} 980 300 0 0 {name=l_q8e_b lab=VSS}
C {devices/lab_pin.sym} 1020 330 0 1 {name=l_q8e_c lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 1200 300 0 0 {name=Q8F model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l_q8f_e lab=Q8}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l_q8f_b lab=VSS}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l_q8f_c lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 1400 300 0 0 {name=Q8G model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1420 270 0 1 {name=l_q8g_e lab=Q8}
C {devices/lab_pin.sym} 1380 300 0 0 {name=l_q8g_b lab=VSS}
C {devices/lab_pin.sym} 1420 330 0 1 {name=l_q8g_c lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 1600 300 0 0 {name=Q8H model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1620 270 0 1 {name=l_q8h_e lab=Q8}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l_q8h_b lab=VSS}
C {devices/lab_pin.sym} 1620 330 0 1 {name=l_q8h_c lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 0 600 0 0 {name=R2A1 W=1.41 L=116.25 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 570 0 0 {name=l_r2a1_p lab=VA}
C {devices/lab_pin.sym} 0 630 0 0 {name=l_r2a1_m lab=RA1}
C {devices/lab_pin.sym} -20 600 0 0 {name=l_r2a1_b lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 200 600 0 0 {name=R2A2 W=1.41 L=116.25 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 570 0 0 {name=l_r2a2_p lab=RA1}
C {devices/lab_pin.sym} 200 630 0 0 {name=l_r2a2_m lab=RA2}
C {devices/lab_pin.sym} 180 600 0 0 {name=l_r2a2_b lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 400 600 0 0 {name=R2A3 W=1.41 L=116.25 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 570 0 0 {name=l_r2a3_p lab=RA2}
C {devices/lab_pin.sym} 400 630 0 0 {name=l_r2a3_m lab=RA3}
C {devices/lab_pin.sym} 380 600 0 0 {name=l_r2a3_b lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 600 600 0 0 {name=R2A4 W=1.41 L=116.25 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 570 0 0 {name=l_r2a4_p lab=RA3}
C {devices/lab_pin.sym} 600 630 0 0 {name=l_r2a4_m lab=VSS}
C {devices/lab_pin.sym} 580 600 0 0 {name=l_r2a4_b lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 1000 600 0 0 {name=R2B1 W=1.41 L=116.25 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 570 0 0 {name=l_r2b1_p lab=VB}
C {devices/lab_pin.sym} 1000 630 0 0 {name=l_r2b1_m lab=RB1}
C {devices/lab_pin.sym} 980 600 0 0 {name=l_r2b1_b lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 1200 600 0 0 {name=R2B2 W=1.41 L=116.25 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 570 0 0 {name=l_r2b2_p lab=RB1}
C {devices/lab_pin.sym} 1200 630 0 0 {name=l_r2b2_m lab=RB2}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l_r2b2_b lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 1400 600 0 0 {name=R2B3 W=1.41 L=116.25 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 570 0 0 {name=l_r2b3_p lab=RB2}
C {devices/lab_pin.sym} 1400 630 0 0 {name=l_r2b3_m lab=RB3}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l_r2b3_b lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 1600 600 0 0 {name=R2B4 W=1.41 L=116.25 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 570 0 0 {name=l_r2b4_p lab=RB3}
C {devices/lab_pin.sym} 1600 630 0 0 {name=l_r2b4_m lab=VSS}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l_r2b4_b lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 0 900 0 0 {name=R11 W=1.41 L=116.25 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 870 0 0 {name=l_r11_p lab=VB}
C {devices/lab_pin.sym} 0 930 0 0 {name=l_r11_m lab=RC1}
C {devices/lab_pin.sym} -20 900 0 0 {name=l_r11_b lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 200 900 0 0 {name=R12 W=1.41 L=116.25 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 870 0 0 {name=l_r12_p lab=RC1}
C {devices/lab_pin.sym} 200 930 0 0 {name=l_r12_m lab=RC2}
C {devices/lab_pin.sym} 180 900 0 0 {name=l_r12_b lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 400 900 0 0 {name=R13 W=1.41 L=116.25 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 870 0 0 {name=l_r13_p lab=RC2}
C {devices/lab_pin.sym} 400 930 0 0 {name=l_r13_m lab=Q8}
C {devices/lab_pin.sym} 380 900 0 0 {name=l_r13_b lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 800 900 0 0 {name=RP1 W=0.35 L=203 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 870 0 0 {name=l_rp1_p lab=PS}
C {devices/lab_pin.sym} 800 930 0 0 {name=l_rp1_m lab=RP1}
C {devices/lab_pin.sym} 780 900 0 0 {name=l_rp1_b lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 1000 900 0 0 {name=RP2 W=0.35 L=203 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 870 0 0 {name=l_rp2_p lab=RP1}
C {devices/lab_pin.sym} 1000 930 0 0 {name=l_rp2_m lab=RP2}
C {devices/lab_pin.sym} 980 900 0 0 {name=l_rp2_b lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 1200 900 0 0 {name=RP3 W=0.35 L=203 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 870 0 0 {name=l_rp3_p lab=RP2}
C {devices/lab_pin.sym} 1200 930 0 0 {name=l_rp3_m lab=RP3}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l_rp3_b lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 1400 900 0 0 {name=RP4 W=0.35 L=203 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 870 0 0 {name=l_rp4_p lab=RP3}
C {devices/lab_pin.sym} 1400 930 0 0 {name=l_rp4_m lab=VSS}
C {devices/lab_pin.sym} 1380 900 0 0 {name=l_rp4_b lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 1600 900 0 0 {name=QR1 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1620 870 0 1 {name=l_qr1_e lab=VREF}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l_qr1_b lab=VSS}
C {devices/lab_pin.sym} 1620 930 0 1 {name=l_qr1_c lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 1800 900 0 0 {name=QR2 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1820 870 0 1 {name=l_qr2_e lab=VREF}
C {devices/lab_pin.sym} 1780 900 0 0 {name=l_qr2_b lab=VSS}
C {devices/lab_pin.sym} 1820 930 0 1 {name=l_qr2_c lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 2000 900 0 0 {name=QR3 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2020 870 0 1 {name=l_qr3_e lab=VREF}
C {devices/lab_pin.sym} 1980 900 0 0 {name=l_qr3_b lab=VSS}
C {devices/lab_pin.sym} 2020 930 0 1 {name=l_qr3_c lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 2200 900 0 0 {name=QR4 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2220 870 0 1 {name=l_qr4_e lab=VREF}
C {devices/lab_pin.sym} 2180 900 0 0 {name=l_qr4_b lab=VSS}
C {devices/lab_pin.sym} 2220 930 0 1 {name=l_qr4_c lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1200 0 0 {name=MN1[1:0] W=4 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l_mn1_d lab=O1}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l_mn1_g lab=VB}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l_mn1_s lab=TAIL}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l_mn1_b lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1200 0 0 {name=MN2[1:0] W=4 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 1170 0 1 {name=l_mn2_d lab=VGO}
C {devices/lab_pin.sym} 180 1200 0 0 {name=l_mn2_g lab=VA}
C {devices/lab_pin.sym} 220 1230 0 1 {name=l_mn2_s lab=TAIL}
C {devices/lab_pin.sym} 220 1200 0 1 {name=l_mn2_b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=MNT W=1 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1170 0 1 {name=l_mnt_d lab=TAIL}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l_mnt_g lab=ITAIL}
C {devices/lab_pin.sym} 420 1230 0 1 {name=l_mnt_s lab=VSS}
C {devices/lab_pin.sym} 420 1200 0 1 {name=l_mnt_b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 1200 0 0 {name=MND W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1170 0 1 {name=l_mnd_d lab=ITAIL}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l_mnd_g lab=ITAIL}
C {devices/lab_pin.sym} 620 1230 0 1 {name=l_mnd_s lab=VSS}
C {devices/lab_pin.sym} 620 1200 0 1 {name=l_mnd_b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=MSD W=1 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1170 0 1 {name=l_msd_d lab=SC}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l_msd_g lab=SC}
C {devices/lab_pin.sym} 820 1230 0 1 {name=l_msd_s lab=VSS}
C {devices/lab_pin.sym} 820 1200 0 1 {name=l_msd_b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1200 0 0 {name=MST W=1 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1170 0 1 {name=l_mst_d lab=ST}
C {devices/lab_pin.sym} 980 1200 0 0 {name=l_mst_g lab=SC}
C {devices/lab_pin.sym} 1020 1230 0 1 {name=l_mst_s lab=VSS}
C {devices/lab_pin.sym} 1020 1200 0 1 {name=l_mst_b lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1200 0 0 {name=MSA W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 1170 0 1 {name=l_msa_d lab=SO}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l_msa_g lab=VA}
C {devices/lab_pin.sym} 1220 1230 0 1 {name=l_msa_s lab=ST}
C {devices/lab_pin.sym} 1220 1200 0 1 {name=l_msa_b lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 1200 0 0 {name=MSR W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 1170 0 1 {name=l_msr_d lab=SOD}
C {devices/lab_pin.sym} 1380 1200 0 0 {name=l_msr_g lab=VREF}
C {devices/lab_pin.sym} 1420 1230 0 1 {name=l_msr_s lab=ST}
C {devices/lab_pin.sym} 1420 1200 0 1 {name=l_msr_b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1200 0 0 {name=MI W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1170 0 1 {name=l_mi_d lab=VGO}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l_mi_g lab=INJ}
C {devices/lab_pin.sym} 1620 1230 0 1 {name=l_mi_s lab=VSS}
C {devices/lab_pin.sym} 1620 1200 0 1 {name=l_mi_b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=MSU1 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l_msu1_s lab=VDD}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l_msu1_g lab=VSS}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l_msu1_d lab=SU1}
C {devices/lab_pin.sym} 20 1500 0 1 {name=l_msu1_b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 1500 0 0 {name=MSU2 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1470 0 1 {name=l_msu2_s lab=SU1}
C {devices/lab_pin.sym} 180 1500 0 0 {name=l_msu2_g lab=VSS}
C {devices/lab_pin.sym} 220 1530 0 1 {name=l_msu2_d lab=SU2}
C {devices/lab_pin.sym} 220 1500 0 1 {name=l_msu2_b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 1500 0 0 {name=MSU3 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1470 0 1 {name=l_msu3_s lab=SU2}
C {devices/lab_pin.sym} 380 1500 0 0 {name=l_msu3_g lab=VSS}
C {devices/lab_pin.sym} 420 1530 0 1 {name=l_msu3_d lab=SU3}
C {devices/lab_pin.sym} 420 1500 0 1 {name=l_msu3_b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 1500 0 0 {name=MSU4 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1470 0 1 {name=l_msu4_s lab=SU3}
C {devices/lab_pin.sym} 580 1500 0 0 {name=l_msu4_g lab=VSS}
C {devices/lab_pin.sym} 620 1530 0 1 {name=l_msu4_d lab=SU4}
C {devices/lab_pin.sym} 620 1500 0 1 {name=l_msu4_b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 1500 0 0 {name=MSU5 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1470 0 1 {name=l_msu5_s lab=SU4}
C {devices/lab_pin.sym} 780 1500 0 0 {name=l_msu5_g lab=VSS}
C {devices/lab_pin.sym} 820 1530 0 1 {name=l_msu5_d lab=SU5}
C {devices/lab_pin.sym} 820 1500 0 1 {name=l_msu5_b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1500 0 0 {name=MSU6 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1470 0 1 {name=l_msu6_s lab=SU5}
C {devices/lab_pin.sym} 980 1500 0 0 {name=l_msu6_g lab=VSS}
C {devices/lab_pin.sym} 1020 1530 0 1 {name=l_msu6_d lab=SU6}
C {devices/lab_pin.sym} 1020 1500 0 1 {name=l_msu6_b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1500 0 0 {name=MSU7 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1470 0 1 {name=l_msu7_s lab=SU6}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l_msu7_g lab=VSS}
C {devices/lab_pin.sym} 1220 1530 0 1 {name=l_msu7_d lab=SU7}
C {devices/lab_pin.sym} 1220 1500 0 1 {name=l_msu7_b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1500 0 0 {name=MSU8 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1470 0 1 {name=l_msu8_s lab=SU7}
C {devices/lab_pin.sym} 1380 1500 0 0 {name=l_msu8_g lab=VSS}
C {devices/lab_pin.sym} 1420 1530 0 1 {name=l_msu8_d lab=SU8}
C {devices/lab_pin.sym} 1420 1500 0 1 {name=l_msu8_b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1500 0 0 {name=MSU9 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1470 0 1 {name=l_msu9_s lab=SU8}
C {devices/lab_pin.sym} 1580 1500 0 0 {name=l_msu9_g lab=VSS}
C {devices/lab_pin.sym} 1620 1530 0 1 {name=l_msu9_d lab=SU9}
C {devices/lab_pin.sym} 1620 1500 0 1 {name=l_msu9_b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1500 0 0 {name=MSU10 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1470 0 1 {name=l_msu10_s lab=SU9}
C {devices/lab_pin.sym} 1780 1500 0 0 {name=l_msu10_g lab=VSS}
C {devices/lab_pin.sym} 1820 1530 0 1 {name=l_msu10_d lab=SO}
C {devices/lab_pin.sym} 1820 1500 0 1 {name=l_msu10_b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=MB1P W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l_mb1p_s lab=VDD}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l_mb1p_g lab=PS}
C {devices/lab_pin.sym} 20 1830 0 1 {name=l_mb1p_d lab=PSN}
C {devices/lab_pin.sym} 20 1800 0 1 {name=l_mb1p_b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 1800 0 0 {name=MB1N W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1770 0 1 {name=l_mb1n_d lab=PSN}
C {devices/lab_pin.sym} 180 1800 0 0 {name=l_mb1n_g lab=PS}
C {devices/lab_pin.sym} 220 1830 0 1 {name=l_mb1n_s lab=VSS}
C {devices/lab_pin.sym} 220 1800 0 1 {name=l_mb1n_b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 1800 0 0 {name=MB2P W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1770 0 1 {name=l_mb2p_s lab=VDD}
C {devices/lab_pin.sym} 380 1800 0 0 {name=l_mb2p_g lab=PSN}
C {devices/lab_pin.sym} 420 1830 0 1 {name=l_mb2p_d lab=PRESENT}
C {devices/lab_pin.sym} 420 1800 0 1 {name=l_mb2p_b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 1800 0 0 {name=MB2N W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1770 0 1 {name=l_mb2n_d lab=PRESENT}
C {devices/lab_pin.sym} 580 1800 0 0 {name=l_mb2n_g lab=PSN}
C {devices/lab_pin.sym} 620 1830 0 1 {name=l_mb2n_s lab=VSS}
C {devices/lab_pin.sym} 620 1800 0 1 {name=l_mb2n_b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 1800 0 0 {name=MV1P W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1770 0 1 {name=l_mv1p_s lab=VDD}
C {devices/lab_pin.sym} 780 1800 0 0 {name=l_mv1p_g lab=SO}
C {devices/lab_pin.sym} 820 1830 0 1 {name=l_mv1p_d lab=SON}
C {devices/lab_pin.sym} 820 1800 0 1 {name=l_mv1p_b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1800 0 0 {name=MV1N W=0.42 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1770 0 1 {name=l_mv1n_d lab=SON}
C {devices/lab_pin.sym} 980 1800 0 0 {name=l_mv1n_g lab=SO}
C {devices/lab_pin.sym} 1020 1830 0 1 {name=l_mv1n_s lab=VSS}
C {devices/lab_pin.sym} 1020 1800 0 1 {name=l_mv1n_b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1800 0 0 {name=MV2P W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1770 0 1 {name=l_mv2p_s lab=VDD}
C {devices/lab_pin.sym} 1180 1800 0 0 {name=l_mv2p_g lab=SON}
C {devices/lab_pin.sym} 1220 1830 0 1 {name=l_mv2p_d lab=INJ}
C {devices/lab_pin.sym} 1220 1800 0 1 {name=l_mv2p_b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1800 0 0 {name=MV2N W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1770 0 1 {name=l_mv2n_d lab=INJ}
C {devices/lab_pin.sym} 1380 1800 0 0 {name=l_mv2n_g lab=SON}
C {devices/lab_pin.sym} 1420 1830 0 1 {name=l_mv2n_s lab=VSS}
C {devices/lab_pin.sym} 1420 1800 0 1 {name=l_mv2n_b lab=VSS}
