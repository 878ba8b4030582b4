# run from the project root; writes build/layout only

source layout/draw.tcl
begin_cell eb_ptat

# floorplan (um): the pnp array and RP at the left above the OTA's channel, the
# trunks beside them, and four rows of devices, each above its own channel; the
# capacitor ends the top row, and the load's row runs under the pnp array. A fifth
# row under the long pull-downs shares their channel, its risers rising to it
set q_x 3.0
set q_y 36.5
set rp_x 22.0
set rp_y 41.5
set row_x 36.0
set load_x 3.0
set row1_y 53.5
set row2_y 35.5
set row3_y 21.5
set row4_y 7.5
set row5_y -12.5
set gap 2.5
set cap_side 25.0

channel mirror 51.0 {VDD GATE A B IPTAT ITAIL}
channel ota 33.0 {VSS A B E8 D1 GO TAIL NB}
channel start 19.0 {VDD GATE VSS D1 GO NB SENSE}
channel long 5.0 {SENSE K1 K2 VSS GO GATE VDD KICK PD PDN KS KN0 KN1 D1 NB KICKN}

# Q1 in the centre of the eight Q8 units, whose emitters a metal1 loop joins
set p $pnp_small_pitch
set ring [pnp_small_array {Q8A Q8B Q8C Q8D Q1 Q8E Q8F Q8G Q8H} $q_x $q_y 3 3]
set e0 [expr {$q_x + 1.99}]
set f0 [expr {$q_y + 1.99}]
set e2 [expr {$e0 + 2 * $p}]
set f2 [expr {$f0 + 2 * $p}]
rect metal1 [expr {$e0 - 0.25}] [expr {$f0 - 0.25}] [expr {$e2 + 0.25}] [expr {$f0 + 0.25}]
rect metal1 [expr {$e0 - 0.25}] [expr {$f2 - 0.25}] [expr {$e2 + 0.25}] [expr {$f2 + 0.25}]
rect metal1 [expr {$e0 - 0.25}] [expr {$f0 - 0.25}] [expr {$e0 + 0.25}] [expr {$f2 + 0.25}]
rect metal1 [expr {$e2 - 0.25}] [expr {$f0 - 0.25}] [expr {$e2 + 0.25}] [expr {$f2 + 0.25}]
riser $e0 $f0 ota E8
riser [expr {$e0 + $p}] [expr {$f0 + $p}] ota A
set x [expr {$e0 + $p + 1.0}]
mcon $x [lindex $ring 1]
riser $x [lindex $ring 1] ota VSS

# RP: four units chained at alternate ends between two dummies, both ends at the bottom
set rp_pitch 0.83
set rp_end [expr {7.77 / 2 + 0.9975}]
device RP sky130_fd_pr__res_xhigh_po_0p35 $rp_x $rp_y w 0.35 l 7.77 nx 6 guard 1
for {set k 0} {$k < 6} {incr k} {
    set ux($k) [expr {$rp_x + ($k - 2.5) * $rp_pitch}]
}
set top [expr {$rp_y + $rp_end}]
set bottom [expr {$rp_y - $rp_end}]
foreach k {0 5} {
    riser $ux($k) $top ota VSS
    riser $ux($k) $bottom ota VSS
}
foreach {a b y} [list 1 2 $top 2 3 $bottom 3 4 $top] {
    rect metal1 [expr {$ux($a) - 0.125}] [expr {$y - 0.9}] [expr {$ux($b) + 0.125}] [expr {$y + 0.9}]
}
riser $ux(1) $bottom ota B
riser $ux(4) $bottom ota E8
set x [expr {$rp_x - 2.5 * $rp_pitch - 0.74}]
mcon $x $rp_y
riser $x $rp_y ota VSS

# the tap pair, its output and the core's tail copies in one row centred on MO,
# between dummies, with shared rings
set x [device_row mirror $row_x $row1_y 0 {
    MD_0 sky130_fd_pr__pfet_01v8_lvt 2 4 VDD   VDD  VDD VDD
    MT_0 sky130_fd_pr__pfet_01v8_lvt 2 4 ITAIL GATE VDD VDD
    MA   sky130_fd_pr__pfet_01v8_lvt 2 4 A     GATE VDD VDD
    MO   sky130_fd_pr__pfet_01v8_lvt 2 4 IPTAT GATE VDD VDD
    MB   sky130_fd_pr__pfet_01v8_lvt 2 4 B     GATE VDD VDD
    MT_1 sky130_fd_pr__pfet_01v8_lvt 2 4 ITAIL GATE VDD VDD
    MD_1 sky130_fd_pr__pfet_01v8_lvt 2 4 VDD   VDD  VDD VDD
}]

# C1 beside the row: the bottom plate (metal3) sits on the VDD track, and the top
# plate (metal4) leaves at its left, since metal3 of another net must keep 1.34 um
# from the plate
set half [expr {$cap_side / 2.0}]
set cap_x [expr {$x + $gap + $half + 3.0}]
set cap_y [expr {$track(mirror,VDD) + $half + 0.3}]
device C1 sky130_fd_pr__cap_mim_m3_1 $cap_x $cap_y w $cap_side l $cap_side
reach mirror VDD [expr {$cap_x - $half}]
reach mirror VDD [expr {$cap_x + $half}]
set x [expr {$cap_x - $half - 2.75}]
set y $track(mirror,GATE)
met4 [expr {$x - 0.25}] [expr {$cap_y - 1.0}] [expr {$cap_x - $half + 0.5}] [expr {$cap_y + 1.0}] GATE
met4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$cap_y + 1.0}] GATE
via3 $x $y
reach mirror GATE $x

# OTA pair M1 M2 M2 M1 and its tail mirror M7 M5 M5 M7, each between dummies
set x [device_row ota $row_x $row2_y 0 {
    MD_2  sky130_fd_pr__nfet_01v8_lvt 10 8 VSS VSS VSS  VSS
    M1_0  sky130_fd_pr__nfet_01v8_lvt 10 8 D1  B   TAIL VSS
    M2_0  sky130_fd_pr__nfet_01v8_lvt 10 8 GO  A   TAIL VSS
    M2_1  sky130_fd_pr__nfet_01v8_lvt 10 8 GO  A   TAIL VSS
    M1_1  sky130_fd_pr__nfet_01v8_lvt 10 8 D1  B   TAIL VSS
    MD_3  sky130_fd_pr__nfet_01v8_lvt 10 8 VSS VSS VSS  VSS
}]
device_row ota [expr {$x + $gap}] $row2_y 0 {
    MD_4  sky130_fd_pr__nfet_01v8_lvt 0.5 4 VSS  VSS VSS VSS
    M7_0  sky130_fd_pr__nfet_01v8_lvt 0.5 4 NB   NB  VSS VSS
    M5_0  sky130_fd_pr__nfet_01v8_lvt 0.5 4 TAIL NB  VSS VSS
    M5_1  sky130_fd_pr__nfet_01v8_lvt 0.5 4 TAIL NB  VSS VSS
    M7_1  sky130_fd_pr__nfet_01v8_lvt 0.5 4 NB   NB  VSS VSS
    MD_5  sky130_fd_pr__nfet_01v8_lvt 0.5 4 VSS  VSS VSS VSS
}

# OTA load M3 M4 M4 M3, whose outer fingers see the same ends on both sides, then
# the tail bias copy and the start-up
set x [device_row start $load_x $row3_y 0 {
    M3_0  sky130_fd_pr__pfet_01v8_lvt 1.25 20 D1  D1  VDD VDD
    M4_0  sky130_fd_pr__pfet_01v8_lvt 1.25 20 GO  D1  VDD VDD
    M4_1  sky130_fd_pr__pfet_01v8_lvt 1.25 20 GO  D1  VDD VDD
    M3_1  sky130_fd_pr__pfet_01v8_lvt 1.25 20 D1  D1  VDD VDD
}]
device_row start [expr {$x + $gap}] $row3_y $gap {
    M6  sky130_fd_pr__pfet_01v8_lvt 0.5  4   NB    GATE  VDD VDD
    M8  sky130_fd_pr__pfet_01v8_lvt 2    4   SENSE GATE  VDD VDD
}

# the sense node's pull-down: three long pfet, each in its own well on its source
device_row long $row_x $row4_y $gap {
    M9  sky130_fd_pr__pfet_01v8_lvt 0.42 20 K1  VSS SENSE SENSE
    M10 sky130_fd_pr__pfet_01v8_lvt 0.42 20 K2  VSS K1    K1
    M11 sky130_fd_pr__pfet_01v8_lvt 0.42 20 VSS VSS K2    K2
}

# the kick gate, the power-down switches, the kick's three long units and the
# mirror's wake-up switches; the devices on SENSE sit left of the long pull-downs,
# whose risers come down to it
device_row long $load_x $row5_y $gap {
    M12   sky130_fd_pr__pfet_01v8 0.42 0.5 KICK  SENSE KS   VDD
    M13   sky130_fd_pr__nfet_01v8 0.42 0.5 KICK  SENSE VSS  VSS
    M17   sky130_fd_pr__nfet_01v8 0.42 0.5 SENSE PD    VSS  VSS
    M15   sky130_fd_pr__pfet_01v8 0.42 0.5 KS    PD    VDD  VDD
    M16   sky130_fd_pr__nfet_01v8 0.42 0.5 KICK  PD    VSS  VSS
    M18   sky130_fd_pr__nfet_01v8 0.42 0.5 PDN   PD    VSS  VSS
    M19   sky130_fd_pr__pfet_01v8 0.42 0.5 PDN   PD    VDD  VDD
    M20   sky130_fd_pr__pfet_01v8 0.42 0.5 GATE  PDN   VDD  VDD
    M14_2 sky130_fd_pr__nfet_01v8 0.42 18  GO    KICK  KN1  VSS
    M14_1 sky130_fd_pr__nfet_01v8 0.42 18  KN1   KICK  KN0  VSS
    M14_0 sky130_fd_pr__nfet_01v8 0.42 18  KN0   KICK  VSS  VSS
    M21   sky130_fd_pr__pfet_01v8 0.42 0.5 KICKN KICK  VDD  VDD
    M22   sky130_fd_pr__nfet_01v8 0.42 0.5 KICKN KICK  VSS  VSS
    M23   sky130_fd_pr__pfet_01v8_lvt 1 0.5 GO  KICKN D1   VDD
    M24   sky130_fd_pr__pfet_01v8 0.42 1   D1    PDN   VDD  VDD
    M25   sky130_fd_pr__nfet_01v8 0.42 0.5 NB    PD    VSS  VSS
}

# trunks between channels
set x 26.0
foreach {net chans} {
    VSS   {ota start long}
    A     {mirror ota}
    B     {mirror ota}
    VDD   {mirror start long}
    GATE  {mirror start long}
    D1    {ota start long}
    GO    {ota start long}
    NB    {ota start long}
    SENSE {start long}
} {
    trunk $net $x $chans
    set x [expr {$x + 1.0}]
}

draw_tracks

# ports in the schematic's order, and the nets that benches probe
set index 1
foreach {chan net} {mirror VDD ota VSS mirror IPTAT mirror GATE ota GO mirror ITAIL long PD} {
    label_track $chan $net $index
    incr index
}
foreach {chan net} {ota A ota B ota E8 ota TAIL ota D1 start SENSE long KICK} {
    label_track $chan $net
}

end_cell eb_ptat
