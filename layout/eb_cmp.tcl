# run from the project root; writes build/layout only

source layout/draw.tcl
begin_cell eb_cmp

# floorplan (um): the resistors stand at the left between their two channels, the
# trunks run beside them, and four rows of devices at the right each sit above
# their own channel
set res_y 68.0
set row_x 63.5
set row1_y 131.0
set row2_y 109.0
set row3_y 89.5
set row4_y 70.0
set quad_y 69.5
set gap 2.5

channel res_top 142.0 {REP IV TAPR VSS}
channel res_bottom 4.0 {VTH TAPH VSS}
channel bias 127.0 {VDD PB TAIL REP IREP IV VSS B}
channel pair 105.0 {TAIL ND A VTH REP IV C EN OUT VDD VSS B}
channel load 86.0 {PB IB A ND VSS B}
channel logic 62.0 {B VSS OUT C TAPH REP IREP VDD X EN}

# resistor heads: metal1 joins two neighbouring units, risers take the ends out
proc join_units {x1 x2 y half} {
    rect metal1 [expr {$x1 - $half}] [expr {$y - 0.9}] [expr {$x2 + $half}] [expr {$y + 0.9}]
}

proc ring_tie {x end} {
    global res_y
    set y [expr {$res_y - $end + 4.0}]
    mcon $x $y
    riser $x $y res_bottom VSS
}

# RREP: R4A to R4D, units of the core's R2, between two dummies
set rep_x 8.0
set rep_pitch 1.89
set rep_end [expr {116.25 / 2 + 0.9975}]
device RREP sky130_fd_pr__res_xhigh_po_1p41 $rep_x $res_y w 1.41 l 116.25 nx 6 guard 1
for {set k 0} {$k < 6} {incr k} {
    set rx($k) [expr {$rep_x + ($k - 2.5) * $rep_pitch}]
}
set top [expr {$res_y + $rep_end}]
set bottom [expr {$res_y - $rep_end}]
foreach k {0 5} {
    riser $rx($k) $top res_top VSS
    riser $rx($k) $bottom res_bottom VSS
}
riser $rx(1) $top res_top REP
join_units $rx(1) $rx(2) $bottom 0.3
join_units $rx(2) $rx(3) $top 0.3
join_units $rx(3) $rx(4) $bottom 0.3
riser $rx(4) $top res_top VSS
ring_tie [expr {$rep_x - 2.5 * $rep_pitch - 1.27}] $rep_end

# threshold divider, 0.35 um wide: R1 of six units, R2 of one, R3 of sixteen and
# R5 of two, each chained at alternate ends; the series units add up to the
# schematic's lengths
set div_pitch 0.83
foreach {name cx l n} {R1 18.43 95.65 6 R2 23.66 30.535 1 R3 33.005 92.405 16 R5 42.8 65.385 2} {
    device $name sky130_fd_pr__res_xhigh_po_0p35 $cx $res_y w 0.35 l $l nx $n guard 1
    set end($name) [expr {$l / 2 + 0.9975}]
    for {set k 0} {$k < $n} {incr k} {
        set ux($name,$k) [expr {$cx + ($k - ($n - 1) / 2.0) * $div_pitch}]
    }
    for {set k 0} {$k < $n - 1} {incr k} {
        set y [expr {$res_y + ($k % 2 == 0 ? 1 : -1) * $end($name)}]
        if {$name eq "R1"} { set y [expr {2 * $res_y - $y}] }
        join_units $ux($name,$k) $ux($name,[expr {$k + 1}]) $y 0.125
    }
    ring_tie [expr {$cx - ($n - 1) / 2.0 * $div_pitch - 0.74}] $end($name)
}
riser $ux(R1,0) [expr {$res_y + $end(R1)}] res_top IV
riser $ux(R1,5) [expr {$res_y + $end(R1)}] res_top TAPR
riser $ux(R2,0) [expr {$res_y + $end(R2)}] res_top TAPR
riser $ux(R2,0) [expr {$res_y - $end(R2)}] res_bottom VTH
riser $ux(R3,0) [expr {$res_y - $end(R3)}] res_bottom VTH
riser $ux(R3,15) [expr {$res_y - $end(R3)}] res_bottom TAPH
riser $ux(R5,0) [expr {$res_y - $end(R5)}] res_bottom TAPH
riser $ux(R5,1) [expr {$res_y - $end(R5)}] res_bottom VSS

# a row of devices: name type w l drain gate source, with the body from the type
# and the input pair in its own wells on TAIL
proc row {chan y devices} {
    global row_x gap
    set listed {}
    foreach {name type w l d g s} $devices {
        set body [expr {[string match *pfet* $type] ? "VDD" : "VSS"}]
        if {[string match M7* $name] || [string match M8* $name]} { set body TAIL }
        lappend listed $name $type $w $l $d $g $s $body
    }
    return [device_row $chan $row_x $y $gap $listed]
}

# bias mirror, the replica switch's pfet and Q1's extra current
row bias [expr {$row1_y - 1.5}] {
    M1  sky130_fd_pr__pfet_01v8_lvt 1 8    PB   PB  VDD
    M2  sky130_fd_pr__pfet_01v8_lvt 2 8    TAIL PB  VDD
    M3  sky130_fd_pr__pfet_01v8_lvt 1 8    B    PB  VDD
    MS2 sky130_fd_pr__pfet_01v8     1 0.25 REP  VSS IREP
    M20 sky130_fd_pr__pfet_01v8_lvt 2 4    IV   PB  VDD
}

# input pair in common centroid, M7 M8 M8 M7, each finger in its own well on TAIL;
# then Q1 in its ring and the gating pfets
set x [row pair [expr {$row2_y - 2.0}] {
    M7_0 sky130_fd_pr__pfet_01v8_lvt 8 8 ND VTH TAIL
    M8_0 sky130_fd_pr__pfet_01v8_lvt 8 8 A  REP TAIL
    M8_1 sky130_fd_pr__pfet_01v8_lvt 8 8 A  REP TAIL
    M7_1 sky130_fd_pr__pfet_01v8_lvt 8 8 ND VTH TAIL
}]
set q_x [expr {$x + 1.0}]
set q_y [expr {$row2_y - $pnp_small_size / 2.0}]
pnp_small Q1 $q_x $q_y
set ring_x1 [expr {$q_x - $pnp_ring}]
set ring_x2 [expr {$q_x + $pnp_small_size + $pnp_ring}]
tap_ring $ring_x1 [expr {$q_y - $pnp_ring}] $ring_x2 [expr {$q_y + $pnp_small_size + $pnp_ring}]
rect locali [expr {$ring_x1 - 0.085}] [expr {$q_y + 1.7}] [expr {$q_x + 0.4}] [expr {$q_y + 2.3}]
mcon $ring_x1 [expr {$q_y + 2.0}]
riser $ring_x1 [expr {$q_y + 2.0}] pair VSS
riser [expr {$q_x + 1.99}] [expr {$q_y + 1.99}] pair IV
set row_x [expr {$ring_x2 + $gap}]
row pair [expr {$row2_y - 2.0}] {
    M4 sky130_fd_pr__pfet_01v8 0.84 0.15 C   B  VDD
    M5 sky130_fd_pr__pfet_01v8 0.84 0.15 C   EN VDD
    M6 sky130_fd_pr__pfet_01v8 0.42 0.15 OUT C  VDD
}
set row_x 63.5

# first-stage load as a cross-quad of 4/4 fingers, M10 M11 over M11 M10; the lower
# pair sits clear of M13, 4 um to the right so that the risers of the two pairs
# miss each other; then the bias diodes and M12
row load [expr {$row3_y - 1.0}] {
    M10_0 sky130_fd_pr__nfet_01v8     4 4 ND ND VSS
    M11_0 sky130_fd_pr__nfet_01v8     4 4 A  ND VSS
    M9    sky130_fd_pr__nfet_01v8     2 4 IB IB VSS
    M15   sky130_fd_pr__nfet_01v8     1 4 PB IB VSS
    M12   sky130_fd_pr__nfet_01v8_lvt 2 4 B  A  VSS
}
set row_x 67.5
row load $quad_y {
    M11_1 sky130_fd_pr__nfet_01v8     4 4 A  ND VSS
    M10_1 sky130_fd_pr__nfet_01v8     4 4 ND ND VSS
}
set row_x 63.5

# pull-down, gating, output, hysteresis switch and the replica switch's nfet
row logic [expr {$row4_y - 5.0}] {
    M13 sky130_fd_pr__nfet_01v8_lvt 10   0.15 B    strap VSS
    M14 sky130_fd_pr__nfet_01v8_lvt 1    0.15 OUT  C     VSS
    M16 sky130_fd_pr__nfet_01v8     1    0.5  TAPH OUT   VSS
    MS1 sky130_fd_pr__nfet_01v8     1    0.15 IREP VDD   REP
    M18 sky130_fd_pr__nfet_01v8     0.42 1    C    B     X
    M19 sky130_fd_pr__nfet_01v8     0.42 1    X    EN    VSS
}

# trunks between channels; B floats while the comparator has no bias, so its tracks
# and trunk lie beside VSS and away from the nets that follow the supply on a ramp
set x 45.5
foreach {net chans} {
    B    {bias pair load logic}
    VSS  {res_top bias pair load logic res_bottom}
    VDD  {bias pair logic}
    REP  {res_top bias pair logic}
    IV   {res_top bias pair}
    TAPH {logic res_bottom}
    IREP {bias logic}
    PB   {bias load}
    TAIL {bias pair}
    C    {pair logic}
    EN   {pair logic}
    OUT  {pair logic}
    ND   {pair load}
    A    {pair load}
    VTH  {pair res_bottom}
} {
    trunk $net $x $chans
    set x [expr {$x + 1.0}]
}

draw_tracks

# ports in the schematic's order, and nets worth probing
set index 1
foreach {chan net} {bias VDD load VSS load IB pair IV bias IREP logic EN logic OUT} {
    label_track $chan $net $index
    incr index
}
foreach {chan net} {pair VTH pair REP pair A pair B pair C logic TAPH} {
    label_track $chan $net
}

end_cell eb_cmp
