# run from the project root; writes build/layout only

source layout/draw.tcl
begin_cell eb_mux

# floorplan (um): five steering cells side by side, the tap side (inverter and
# output gate) on top and the ATEST side under it, each row above its own channel
set cell_pitch 18.5
set cell_x 2.0
set tap_y 24.5
set at_y 10.3
set pitch 4.0

# each cell's own tracks lie at the same heights as its neighbours' and stay
# within its width; metal3 is not in the build's spacing check, so DRC holds them apart
channel tap 20.5 {VDD VSS}
channel at 5.5 {VDD VSS ATEST}
for {set i 0} {$i < 4} {incr i} {
    channel tap$i 18.5 [list SEL$i SEL${i}_N IN$i OUT$i]
    channel at$i 2.5 [list SEL$i SEL${i}_N IN$i]
}
channel tap4 18.5 {SEL4 SEL4_N INP}
channel at4 2.5 {SEL4 SEL4_N INP}

# the ptat tap's output gate dumps its current to VSS when the tap is idle
for {set i 0} {$i < 5} {incr i} {
    set x0 [expr {$cell_x + $i * $cell_pitch}]
    set sel SEL$i
    set seln SEL${i}_N
    if {$i < 4} {
        set input IN$i
        set output OUT$i
        set out_chan tap$i
        set names [list MP_INV$i MN_INV$i MN_OUT$i MP_OUT$i MN_AT$i MP_AT$i]
    } else {
        set input INP
        set output VSS
        set out_chan tap
        set names {MP_INV4 MN_INV4 MN_DUMP MP_DUMP MN_AT4 MP_AT4}
    }
    lassign $names inv_p inv_n out_n out_p at_n at_p

    # tap side: inverter, then the output gate
    set x [expr {$x0 + 2.0}]
    mos $inv_p sky130_fd_pr__pfet_01v8 0.84 0.35 $x $tap_y
    strap $inv_p left
    tie $inv_p tap VDD
    drain_out $inv_p tap$i $seln
    gate $inv_p tap$i $sel

    set x [expr {$x + $pitch}]
    mos $inv_n sky130_fd_pr__nfet_01v8 0.42 0.15 $x $tap_y
    strap $inv_n left
    tie $inv_n tap VSS
    drain_out $inv_n tap$i $seln
    gate $inv_n tap$i $sel

    set x [expr {$x + $pitch}]
    mos $out_n sky130_fd_pr__nfet_01v8 1 0.15 $x $tap_y
    tie $out_n tap VSS 0.5
    source_out $out_n tap$i $input
    drain_out $out_n $out_chan $output
    gate $out_n tap$i $seln

    set x [expr {$x + $pitch}]
    mos $out_p sky130_fd_pr__pfet_01v8 1 0.25 $x $tap_y
    tie $out_p tap VDD 0.5
    source_out $out_p tap$i $input
    drain_out $out_p $out_chan $output
    gate $out_p tap$i $sel

    # ATEST side: the gate to ATEST
    set x [expr {$x0 + 6.0}]
    mos $at_n sky130_fd_pr__nfet_01v8 1 0.15 $x $at_y
    tie $at_n at VSS 0.5
    source_out $at_n at$i $input
    drain_out $at_n at ATEST
    gate $at_n at$i $sel

    set x [expr {$x + $pitch}]
    mos $at_p sky130_fd_pr__pfet_01v8 1 0.25 $x $at_y
    tie $at_p at VDD 0.5
    source_out $at_p at$i $input
    drain_out $at_p at ATEST
    gate $at_p at$i $seln

    # substrate rings: one round each side of the cell
    set x1 [expr {$x0 - 0.3}]
    set y1 [expr {$tap_y - 2.6}]
    tap_ring $x1 $y1 [expr {$x0 + 16.8}] [expr {$tap_y + 2.6}]
    mcon $x1 $y1
    riser $x1 $y1 tap VSS
    set x1 [expr {$x0 + 3.5}]
    set y1 [expr {$at_y - 2.7}]
    tap_ring $x1 $y1 [expr {$x0 + 12.5}] [expr {$at_y + 2.7}]
    mcon $x1 $y1
    riser $x1 $y1 at VSS

    # the cell's nets from the tap side to the ATEST side
    set x [expr {$x0 + 15.6}]
    foreach net [list $sel $seln $input] {
        trunk $net $x [list tap$i at$i]
        set x [expr {$x + 1.0}]
    }
}

# a ring round the whole ATEST side, between it and the tap side
set x1 [expr {$cell_x + 2.5}]
set y1 [expr {$at_y - 3.7}]
set x2 [expr {$cell_x + 4 * $cell_pitch + 13.5}]
tap_ring $x1 $y1 $x2 [expr {$at_y + 3.7}]
mcon $x1 $y1
riser $x1 $y1 at VSS

# the top gate contacts of the short devices are under metal1's least area
foreach name [array names dev] {
    geometry $name
    rect metal1 [expr {$cx - 0.2}] [expr {$cy + $gate - 0.115}] [expr {$cx + 0.2}] [expr {$cy + $gate + 0.115}]
}

trunk VDD 0.0 {tap at}
trunk VSS 1.0 {tap at}

draw_tracks

# ports in the schematic's order, and the inverter outputs for probes
set index 1
set ports {tap VDD tap VSS tap0 SEL0 tap1 SEL1 tap2 SEL2 tap3 SEL3 tap4 SEL4
           tap0 IN0 tap1 IN1 tap2 IN2 tap3 IN3 tap4 INP
           tap0 OUT0 tap1 OUT1 tap2 OUT2 tap3 OUT3 at ATEST}
foreach {chan net} $ports {
    label_track $chan $net $index
    incr index
}
for {set i 0} {$i < 5} {incr i} {
    label_track tap$i SEL${i}_N
}

end_cell eb_mux
