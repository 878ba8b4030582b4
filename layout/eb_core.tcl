# run from the project root; writes build/layout only

source layout/draw.tcl
begin_cell eb_core

# floorplan (um): the resistor array at the left, the two core rows on top at
# its right, and under them the OTA and bipolar row, the start-up row and the
# long devices, each row above its own channel
set res_x 12.9
set res_y 69.0
set core_x 32.0
set core_y 135.15
set upper_y 169.35
set row2_y 76.3
set row3_y 57.3
set row3_x 80.0
set rp_y 36.0
set gap 2.5

channel res_top 136.0 {VA VB VSS RA2 RB2 RC2}
channel upper 155.0 {VDD VG MA MB MSC MPS}
channel core 121.0 {VDD VG SC PS VA VB}
channel ota 75.0 {VDD VSS VA VB Q8 O1 VGO TAIL ITAIL ISTR}
channel start 56.0 {VDD DET VREF VSS VG SOD SO SC ST VA VGO INJ SON PS PSN PRESENT ITAIL INJS DETN TAIL BOOST PRU PD PDN INJP ISTR}
channel long 29.0 {PS VSS}
channel res_bottom 6.5 {RA1 RA3 RB1 RB3 RC1 Q8 VSS RC3}

# core pair and its copies: each unit finger a stack of two devices, the upper
# row on VDD and the lower row on the drains, in columns with dummies at both ends
set core_units {D P A B B A S S A B B A P D}
array set core_net {A VA B VB S SC P PS}
array set mid_net {A MA B MB S MSC P MPS}
array set count {A 0 B 0 S 0 P 0 D 0}
array set core_prefix {A MP1 B MP2 S MS1 P MP3 D MDC}
set pitch [ring_width 20]
set x [expr {$core_x + $pitch / 2.0}]
foreach unit $core_units {
    set index $count($unit)
    incr count($unit)
    set upper "$core_prefix($unit)U_$index"
    set lower "$core_prefix($unit)_$index"
    mos $upper sky130_fd_pr__pfet_01v8_lvt 25 20 $x $upper_y
    mos $lower sky130_fd_pr__pfet_01v8_lvt 25 20 $x $core_y
    strap $upper left
    tie $upper upper VDD
    tie $lower core VDD
    if {$unit eq "D"} {
        strap $lower left
        foreach name [list $upper $lower] {
            strap $name right
            strap_gate $name
        }
    } else {
        drain $upper upper $mid_net($unit)
        gate $upper upper VG
        source_riser $lower upper $mid_net($unit)
        drain $lower core $core_net($unit)
        gate $lower core VG
    }
    set x [expr {$x + $pitch}]
}

# R1 and R2: one row of eleven units between two dummies, A B C A B C B A C B A
set res_pitch 1.89
set res_end 59.1225
set res_ring 12.61
set res_units {D A1 B1 C1 A2 B2 C2 B3 A3 C3 B4 A4 D}
array set res_top {D VSS A1 VA A2 RA2 A3 RA2 A4 VSS B1 VB B2 RB2 B3 RB2 B4 VSS C1 VB C2 RC2 C3 RC2}
array set res_bottom {D VSS A1 RA1 A2 RA1 A3 RA3 A4 RA3 B1 RB1 B2 RB1 B3 RB3 B4 RB3 C1 RC1 C2 RC1 C3 RC3}
device R2 sky130_fd_pr__res_xhigh_po_1p41 $res_x $res_y w 1.41 l 116.25 nx 13 guard 1
set k 0
foreach unit $res_units {
    set x [expr {$res_x + ($k - 6) * $res_pitch}]
    riser $x [expr {$res_y + $res_end}] res_top $res_top($unit)
    riser $x [expr {$res_y - $res_end}] res_bottom $res_bottom($unit)
    incr k
}
set x [expr {$res_x - $res_ring}]
set y [expr {$res_y - $res_end + 4.0}]
mcon $x $y
riser $x $y res_bottom VSS

# the rest of R1, a 14 um piece of the same width lying under the core's channels,
# which sets the ratio between whole units
set r14_x 45.0
set r14_y 14.0
set r14_end 7.9975
device R14 sky130_fd_pr__res_xhigh_po_1p41 $r14_x $r14_y w 1.41 l 14 nx 1 guard 1
select cell R14
rotate 90
centre R14 $r14_x $r14_y
riser [expr {$r14_x - $r14_end}] $r14_y res_bottom RC3
riser [expr {$r14_x + $r14_end}] $r14_y res_bottom Q8
set x [expr {$r14_x - $r14_end - 1.6475}]
mcon $x $r14_y
riser $x $r14_y res_bottom VSS

# Q1 in the centre of the eight Q8 units, in a ring of sixteen dummies
set q_x 34.5
set q_y [expr {$row2_y + 1.2}]
set q_units {
    QD0  QD1  QD2  QD3  QD4
    QD5  Q8A  Q8B  Q8C  QD6
    QD7  Q8D  Q1   Q8E  QD8
    QD9  Q8F  Q8G  Q8H  QD10
    QD11 QD12 QD13 QD14 QD15
}
set ring [pnp_array $q_units $q_x $q_y 5 5]
set p $pnp_pitch
foreach {i j} {1 1 3 1 1 3 3 3} {
    lassign [emitter [expr {$q_x + $i * $p}] [expr {$q_y + $j * $p}]] ex ey
    set corner($i,$j) [list $ex $ey]
}
lassign $corner(1,1) xa ya
lassign $corner(3,3) xb yb
rect metal1 [expr {$xa - 0.5}] [expr {$ya - 0.5}] [expr {$xb + 0.5}] [expr {$ya + 0.5}]
rect metal1 [expr {$xa - 0.5}] [expr {$yb - 0.5}] [expr {$xb + 0.5}] [expr {$yb + 0.5}]
rect metal1 [expr {$xa - 0.5}] [expr {$ya - 0.5}] [expr {$xa + 0.5}] [expr {$yb + 0.5}]
rect metal1 [expr {$xb - 0.5}] [expr {$ya - 0.5}] [expr {$xb + 0.5}] [expr {$yb + 0.5}]
riser $xa $ya ota Q8
lassign [emitter [expr {$q_x + 2 * $p}] [expr {$q_y + 2 * $p}]] ex ey
riser $ex $ey ota VA
set x [expr {$q_x + 3 * $p + 3.35 + 1.5}]
mcon $x [lindex $ring 1]
riser $x [lindex $ring 1] ota VSS

# OTA load, ML1 ML2 ML2 ML1, every gate on O1
set pitch [ring_width 20]
set x [expr {[lindex $ring 2] + 5.0 + $pitch / 2.0}]
set cy [expr {$row2_y + 1.5 + 0.83}]
foreach name {ML1_0 ML2_0 ML2_1 ML1_1} net {O1 VGO VGO O1} {
    mos $name sky130_fd_pr__pfet_01v8_lvt 3 20 $x $cy
    strap $name left
    tie $name ota VDD
    drain $name ota $net
    gate $name ota O1
    set x [expr {$x + $pitch}]
}

# OTA pair, MN1 MN2 MN2 MN1, sources on TAIL
set pitch [ring_width 8]
set x [expr {$x - [ring_width 20] / 2.0 + 4.0 + $pitch / 2.0}]
set cy [expr {$row2_y + 2.0 + 0.785}]
foreach name {MN1_0 MN2_0 MN2_1 MN1_1} net {O1 VGO VGO O1} input {VB VA VA VB} {
    mos $name sky130_fd_pr__nfet_01v8_lvt 4 8 $x $cy
    tie $name ota VSS
    source_riser $name ota TAIL
    drain $name ota $net
    gate $name ota $input
    set x [expr {$x + $pitch}]
}

# tail and its diode, apart from the pair
set x [expr {$x + $gap}]
foreach {name w drain} {MNT 2 TAIL MND 2 ITAIL} {
    set cx [expr {$x + [ring_width 8] / 2.0}]
    mos $name sky130_fd_pr__nfet_01v8 $w 8 $cx [expr {$row2_y + $w / 2.0 + 0.785}]
    strap $name left
    tie $name ota VSS
    drain $name ota $drain
    gate $name ota ITAIL
    set x [expr {$x + [ring_width 8] + $gap}]
}

# strong injector path, ten times ITAIL, in the tail's row
set strong {
    MISC_0 sky130_fd_pr__nfet_01v8 10 8 ISTR ITAIL VSS
    MISC_1 sky130_fd_pr__nfet_01v8 10 8 ISTR ITAIL VSS
}
mos_row $strong ota $x $row2_y $gap

# release reference: four pnp in a row, apart from the core array, at the head of the start-up
# row next to MS2 and MSR, since VREF carries 1/50 of a unit and wiring on it moves the release
set qr_x $row3_x
set qr_y [expr {$row3_y + 1.2}]
set ring [pnp_array {QR1 QR2 QR3 QR4} $qr_x $qr_y 4 1]
lassign [emitter $qr_x $qr_y] xa ya
lassign [emitter [expr {$qr_x + 3 * $pnp_pitch}] $qr_y] xb yb
rect metal1 [expr {$xa - 0.5}] [expr {$ya - 0.5}] [expr {$xb + 0.5}] [expr {$ya + 0.5}]
riser $xb $yb start VREF
set x [expr {$qr_x + 3.35 + $pnp_pitch / 2.0}]
mcon $x [lindex $ring 1]
riser $x [lindex $ring 1] start VSS

# start-up, injector and its detector, bias-present and overdrive recovery: one row of small devices;
# the detector's devices stand together with DET on the channel's second track, since wiring on DET
# delays the strong path's release while VG slews
set startup {
    MVRD  sky130_fd_pr__nfet_01v8     0.42 0.5 VREF    PD    VSS
    MS2   sky130_fd_pr__pfet_01v8_lvt 1    20  VREF    VG    VDD
    MSR   sky130_fd_pr__nfet_01v8_lvt 4    2   SOD     VREF  ST
    MSA   sky130_fd_pr__nfet_01v8_lvt 4    2   SO      VA    ST
    MST   sky130_fd_pr__nfet_01v8     4    4   ST      SC    VSS
    MSD   sky130_fd_pr__nfet_01v8     4    4   SC      SC    VSS
    MSPD  sky130_fd_pr__pfet_01v8_lvt 1    4   SOD     SOD   VDD
    MSPO  sky130_fd_pr__pfet_01v8_lvt 1    4   SO      SOD   VDD
    MI    sky130_fd_pr__nfet_01v8     1    1   VGO     INJ   INJS
    MIW   sky130_fd_pr__nfet_01v8     4    8   INJS    ITAIL VSS
    MIS   sky130_fd_pr__nfet_01v8     1    1   INJS    DETN  ISTR
    MCOPY sky130_fd_pr__pfet_01v8_lvt 4    8   DET     VG    VDD
    MSINK sky130_fd_pr__nfet_01v8     0.42 16  DET     ITAIL VSS
    MINVP sky130_fd_pr__pfet_01v8     0.42 1   DETN    DET   VDD
    MINVN sky130_fd_pr__nfet_01v8     0.42 1   DETN    DET   VSS
    MDU   sky130_fd_pr__pfet_01v8     0.42 0.5 DET     PDN   VDD
    MVF   sky130_fd_pr__nfet_01v8     0.42 0.5 SON     PSN   VSS
    MV1P  sky130_fd_pr__pfet_01v8_lvt 0.42 1   SON     SO    VDD
    MV1N  sky130_fd_pr__nfet_01v8     0.42 4   SON     SO    VSS
    MV2Q  sky130_fd_pr__pfet_01v8     0.42 1   INJP    PD    VDD
    MV2P  sky130_fd_pr__pfet_01v8     0.42 1   INJ     SON   INJP
    MV2N  sky130_fd_pr__nfet_01v8     0.42 1   INJ     SON   VSS
    MV2R  sky130_fd_pr__nfet_01v8     0.42 1   INJ     PD    VSS
    MB1P  sky130_fd_pr__pfet_01v8     0.42 1   PSN     PS    VDD
    MB1N  sky130_fd_pr__nfet_01v8     0.42 1   PSN     PS    VSS
    MB2P  sky130_fd_pr__pfet_01v8     0.42 1   PRESENT PSN   PRU
    MB2N  sky130_fd_pr__nfet_01v8     0.42 0.5 PRESENT PSN   VSS
    MBS   sky130_fd_pr__nfet_01v8     2    1   BOOST   TAIL  VSS
    MBD   sky130_fd_pr__pfet_01v8     1    1   BOOST   BOOST VDD
    MBU   sky130_fd_pr__pfet_01v8     8    1   VGO     BOOST VDD
    MB2S  sky130_fd_pr__pfet_01v8_lvt 1    8   PRU     VG    VDD
    MPDP  sky130_fd_pr__pfet_01v8     0.42 1   PDN     PD    VDD
    MPDN  sky130_fd_pr__nfet_01v8     0.42 1   PDN     PD    VSS
    MGU   sky130_fd_pr__pfet_01v8     2    0.5 VG      PDN   VDD
    MSU   sky130_fd_pr__pfet_01v8     0.42 0.5 SO      PDN   VDD
    MBP   sky130_fd_pr__pfet_01v8     0.42 0.5 BOOST   PDN   VDD
    MTI   sky130_fd_pr__nfet_01v8     1    0.5 ITAIL   PD    VSS
    MTT   sky130_fd_pr__nfet_01v8     0.42 0.5 TAIL    PD    VSS
    MPR   sky130_fd_pr__nfet_01v8     1    0.5 PRESENT PD    VSS
    MSCD  sky130_fd_pr__nfet_01v8     0.42 0.5 SC      PD    VSS
}
mos_row $startup start [expr {[lindex $ring 2] + $gap}] $row3_y $gap

# bias-present resistors: four units lying in one row, chained at their ends
set rp_x 145.0
set rp_pitch 0.83
set rp_end 102.4975
set rp_ring 104.145
device RP sky130_fd_pr__res_xhigh_po_0p35 $rp_x $rp_y w 0.35 l 203 nx 4 guard 1
select cell RP
rotate 90
centre RP $rp_x $rp_y
foreach {k side} {0 1 1 -1 2 1} {
    set x [expr {$rp_x + $side * $rp_end}]
    set y [expr {$rp_y + ($k - 1.5) * $rp_pitch}]
    rect metal1 [expr {$x - 0.9}] [expr {$y - 0.125}] [expr {$x + 0.9}] [expr {$y + $rp_pitch + 0.125}]
}
riser [expr {$rp_x - $rp_end - 0.5}] [expr {$rp_y - 1.5 * $rp_pitch}] long PS
riser [expr {$rp_x - $rp_end + 0.5}] [expr {$rp_y + 1.5 * $rp_pitch}] long VSS
set x [expr {$rp_x - $rp_ring}]
mcon $x $rp_y
riser $x $rp_y long VSS

# CP under the long channel, 1.75 um clear of the PS track, since metal3 of another
# net must keep 1.34 um from the plate; a metal3 strap joins the bottom plate to
# the VSS track, and the top plate (metal4) rises at the left to PRESENT
set cap_x 150.0
set cap_y [expr {$track(long,VSS) - 7.0}]
device CP sky130_fd_pr__cap_mim_m3_1 $cap_x $cap_y w 12 l 12
rect metal3 [expr {$cap_x - 6.9}] [expr {$cap_y + 5.0}] [expr {$cap_x + 6.9}] $track(long,VSS)
reach long VSS [expr {$cap_x - 6.0}]
reach long VSS [expr {$cap_x + 6.0}]
set x [expr {$cap_x - 9.25}]
set y $track(start,PRESENT)
met4 [expr {$x - 0.25}] [expr {$cap_y - 1.0}] [expr {$cap_x - 6.0}] [expr {$cap_y + 1.0}] PRESENT
met4 [expr {$x - 0.25}] [expr {$cap_y - 1.0}] [expr {$x + 0.25}] [expr {$y + 0.25}] PRESENT
via3 $x $y
reach start PRESENT $x

# trunks between channels
trunk VSS 27.0 {res_top ota start long res_bottom}
trunk Q8 28.0 {ota res_bottom}
trunk VA 29.0 {res_top core ota start}
trunk VB 30.0 {res_top core ota}
trunk VDD 31.0 {upper core ota start}
set x 262.0
foreach {net chans} {VG {upper core start} SC {core start} PS {core start long} VGO {ota start} ITAIL {ota start} TAIL {ota start} ISTR {ota start}} {
    trunk $net $x $chans
    set x [expr {$x + 1.0}]
}

draw_tracks

# ports in the schematic's order, and the nets that benches probe
set index 1
foreach {chan net} {core VDD ota VSS core VG ota VGO ota ITAIL start PRESENT start PD} {
    label_track $chan $net $index
    incr index
}
foreach {chan net} {core VA core VB ota Q8 start VREF ota TAIL start SO start INJ ota O1} {
    label_track $chan $net
}

end_cell eb_core
