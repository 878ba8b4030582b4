# run from the project root; writes build/layout only

source layout/draw.tcl
begin_cell eb_mirror

# floorplan (um): the matched row of unit copies on top, their cascodes under it,
# and the cascode bias at the bottom, each row above its
# own channel; the trunks run at the left edge
set row_x 6.0
set copy_y 72.15
set cascode_y 44.5
set bias_y 19.3
set gap 2.5

channel copy 58.0 {VDD VG D0 D1 D2 D3 DR DB DV MVM}
channel cascode 40.1 {VDD VCAS IOUT0 IOUT1 IOUT2 IOUT3 IREP ICMPB ICMPV}
channel bias 18.0 {VDD VSS VG VCAS NB PD PDN}

# outputs, replica and comparator copies in one common-centroid row of the core's
# 25/20 device, every group centred on the middle unit, with a dummy at each end;
# the VBE branch copy is a stack of two units, as the core pair is
set units {D O0 O1 O2 O3 R VU B VL R O3 O2 O1 O0 D}
array set drain_net {O0 D0 O1 D1 O2 D2 O3 D3 R DR B DB VU MVM VL DV}
array set prefix {O0 M0 O1 M1 O2 M2 O3 M3 R MR B MB VU MVU VL MV D MD}
array set count {O0 0 O1 0 O2 0 O3 0 R 0 B 0 VU 0 VL 0 D 0}

set pitch [ring_width 20]
set x [expr {$row_x + $pitch / 2.0}]
foreach unit $units {
    set name "$prefix($unit)_$count($unit)"
    incr count($unit)
    mos $name sky130_fd_pr__pfet_01v8_lvt 25 20 $x $copy_y
    tie $name copy VDD
    if {$unit eq "D"} {
        strap $name left
        strap $name right
        strap_gate $name
    } else {
        if {$unit eq "VL"} {
            source_riser $name copy MVM
        } else {
            strap $name left
        }
        drain $name copy $drain_net($unit)
        gate $name copy VG
    }
    set x [expr {$x + $pitch}]
}

# cascodes in the same order, one 5/1 unit under each copy and a dummy under
# the lower half of the stack; each source rises to its copy's drain track
set cascodes {D O0 O1 O2 O3 R V B D R O3 O2 O1 O0 D}
array set source_net {O0 D0 O1 D1 O2 D2 O3 D3 R DR B DB V DV}
array set out_net {O0 IOUT0 O1 IOUT1 O2 IOUT2 O3 IOUT3 R IREP B ICMPB V ICMPV}
array set prefix {V MV}
array set count {O0 0 O1 0 O2 0 O3 0 R 0 B 0 V 0 D 0}
set pitch [ring_width 1]
set x [expr {$row_x + $pitch / 2.0}]
foreach unit $cascodes {
    set name "C$prefix($unit)_$count($unit)"
    incr count($unit)
    mos $name sky130_fd_pr__pfet_01v8_lvt 5 1 $x $cascode_y
    tie $name cascode VDD
    if {$unit eq "D"} {
        strap $name left
        strap $name right
        strap_gate $name
    } else {
        source_riser $name copy $source_net($unit)
        drain $name cascode $out_net($unit)
        gate $name cascode VCAS
    }
    set x [expr {$x + $pitch}]
}

# cascode bias, apart from the matched rows
set bias {
    MBP  sky130_fd_pr__pfet_01v8_lvt 5  8  NB    VG   VDD
    MBC  sky130_fd_pr__pfet_01v8_lvt 1  20 VCAS  VCAS VDD
    MBD  sky130_fd_pr__nfet_01v8     1  8  NB    NB   VSS
    MBS  sky130_fd_pr__nfet_01v8     1  8  VCAS  NB   VSS
}
set x [mos_row $bias bias $row_x $bias_y $gap]

# power-down: PD's inverter, VCAS to the rail and NB to ground
set x [device_row bias $x $bias_y $gap {
    MP_INV sky130_fd_pr__pfet_01v8 0.84 0.35 PDN  PD  VDD VDD
    MN_INV sky130_fd_pr__nfet_01v8 0.42 0.15 PDN  PD  VSS VSS
    MP_CAS sky130_fd_pr__pfet_01v8 0.42 1    VCAS PDN VDD VDD
    MN_NB  sky130_fd_pr__nfet_01v8 0.42 1    NB   PD  VSS VSS
}]

# power-down: each copy's drain to ground, its drain rising straight to the copy
# channel past the free end of the cascode row
foreach net {D0 D1 D2 D3 DR} {
    set name MN_$net
    mos $name sky130_fd_pr__nfet_01v8 0.42 1 [expr {$x + [ring_width 1] / 2.0}] [expr {$bias_y + 0.995}]
    tie $name bias VSS
    strap $name left
    drain $name copy $net
    gate $name bias PD
    set x [expr {$x + [ring_width 1] + $gap}]
}

# trunks between channels
trunk VDD 1.5 {copy cascode bias}
trunk VG 2.5 {copy bias}
trunk VCAS 3.5 {cascode bias}

draw_tracks

# ports in the schematic's order, and the cascode bias that the bench op probes
set index 1
foreach {chan net} {copy VDD bias VSS copy VG cascode IOUT0 cascode IOUT1 cascode IOUT2 \
        cascode IOUT3 cascode IREP cascode ICMPB cascode ICMPV bias PD} {
    label_track $chan $net $index
    incr index
}
label_track cascode VCAS

end_cell eb_mirror
