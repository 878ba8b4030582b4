package require tcltest 2
namespace import ::tcltest::*
package require fileutil

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
foreach script {simnet v2spice corner} {
    source [file join $root scripts $script.tcl]
}


test simnet-rename "only the kit's res_xhigh_po is renamed, not its fixed-width variants" -body {
    lassign [simnet ".subckt a P M\nXR1 P M M sky130_fd_pr__res_xhigh_po W=1 L=9\nXR2 P M M sky130_fd_pr__res_xhigh_po_0p35 L=9\n.ends"] text count
    list $count [regexp -line {^XR1 .* res_xhigh_po_tc } $text] [regexp {sky130_fd_pr__res_xhigh_po_0p35} $text]
} -result {1 1 1}

test simnet-no-subckt "a netlist whose top cell is commented out fails" -body {
    simnet "**.subckt a P M\nXR1 P M M sky130_fd_pr__res_xhigh_po W=1 L=9\n**.ends"
} -returnCodes error -match glob -result "no .subckt line*"

test v2spice-order "pins follow the kit's order, rails and escaped names mapped" -body {
    set text [v2spice [fileutil::cat [file join $cases two_cells.v]] [kit_ports [file join $cases kit_cells.spice]]]
    split $text \n
} -result {{.subckt pair VDD VSS a q0 y} {X_1_ a VSS VSS VDD VDD _0_ sky130_fd_sc_hd__inv_1} {X_2_ _0_ a VSS VSS VDD VDD q0 sky130_fd_sc_hd__nand2_1} {X_3_ _0_ VSS VSS VDD VDD y sky130_fd_sc_hd__buf_1} {.ends pair}}

test v2spice-open-pin "an unconnected pin fails" -body {
    v2spice [fileutil::cat [file join $cases open_pin.v]] [kit_ports [file join $cases kit_cells.spice]]
} -returnCodes error -result "instance _1_ leaves pin B of sky130_fd_sc_hd__nand2_1 unconnected"

test v2spice-unknown-cell "a cell that the kit's library lacks fails" -body {
    v2spice [fileutil::cat [file join $cases two_cells.v]] [dict create sky130_fd_sc_hd__inv_1 {A VGND VNB VPB VPWR Y}]
} -returnCodes error -result "cell sky130_fd_sc_hd__nand2_1 is not in the kit's SPICE library"

test v2spice-garbled "text with no module fails" -body {
    v2spice "garbage ( ;" {}
} -returnCodes error -result "no module in the netlist"

set lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice

test corner-swap "the slow section with high resistors names the high parameter files" -body {
    set cards [corner_cards $lib ss high]
    list [regexp {parameters_fet_ss} $cards] [regexp {parameters_res_high} $cards] \
        [regexp {res_nom} $cards] [regexp {\.lib|\.endl} $cards]
} -result {1 1 0 0}

test corner-typical "the typical section keeps its nominal resistors" -body {
    regexp {parameters_res_nom} [corner_cards $lib tt typ]
} -result 1

test corner-unknown-section "a section that the kit lacks fails" -body {
    corner_cards $lib nokit typ
} -returnCodes error -result "the kit has no section nokit"

test corner-unknown-res "a resistor corner other than typ, high or low fails" -body {
    corner_cards $lib tt max
} -returnCodes error -result "resistor corner max is not typ, high or low"

cleanupTests
