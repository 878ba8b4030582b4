package require tcltest 2
namespace import ::tcltest::*
package require fileutil

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root scripts simnet.tcl]


# back from the simulated copy to the extraction's own names
proc kit_names {text} {
    regsub -all {\mres_xhigh_po_tc w=(\d+)\.(\d+)} $text {sky130_fd_pr__res_xhigh_po_\1p\2} text
    return $text
}

test widths "each fixed-width resistor becomes res_xhigh_po_tc with its width, nothing else moves" -body {
    lassign [extracted_simnet [fileutil::cat [file join $cases extracted_cell.spice]]] text count
    list $count [regexp -all -inline -line {^X[01] .*$} $text] [regexp -line {^X2 B A VSS VSS sky130_fd_pr__nfet_01v8 } $text]
} -result {2 {{X0 A N1 VSS res_xhigh_po_tc w=1.41 l=116.25} {X1 N1 B VSS res_xhigh_po_tc w=0.35 l=203}} 1}

test round-trip "the copy maps back to the extraction line for line" -body {
    set original [fileutil::cat [file join $cases extracted_cell.spice]]
    lassign [extracted_simnet $original] text count
    expr {[kit_names $text] eq $original}
} -result 1

test own-width "a fixed-width resistor that also carries w fails" -body {
    extracted_simnet ".subckt a P M\nX0 P M M sky130_fd_pr__res_xhigh_po_1p41 w=2 l=9\n.ends"
} -returnCodes error -match glob -result "a fixed-width resistor with its own width*"

test plain-name "the plain kit name, which no extraction writes, fails" -body {
    extracted_simnet ".subckt a P M\nX0 P M M sky130_fd_pr__res_xhigh_po w=1.41 l=9\n.ends"
} -returnCodes error -match glob -result "a resistor without its fixed width*"

test no-resistor "an extraction without a resistor fails" -body {
    extracted_simnet ".subckt a P M\nX0 P M M M sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends"
} -returnCodes error -result "no res_xhigh_po in the extraction"

# the drawn blocks as the whole-circuit benches simulate them, against signoff's extraction:
# the count of renamed resistors, and the copy mapped back equal to the extraction
proc drawn_copy {cell} {
    global root
    set extraction [fileutil::cat [file join $root build extracted $cell.spice]]
    set copy [fileutil::cat [file join $root build sim ${cell}_extracted.spice]]
    set copy [join [lrange [split $copy \n] 1 end] \n]
    list [regexp -all {res_xhigh_po_tc} $copy] [expr {[kit_names $copy] eq $extraction}]
}

test drawn-core "the simulated core equals signoff's extraction except for the resistor's name" -body {
    drawn_copy eb_core
} -match glob -result {1? 1}

test drawn-cmp "the simulated comparator equals signoff's extraction except for the resistor's name" -body {
    drawn_copy eb_cmp
} -result {31 1}

test drawn-ptat "the simulated PTAT tap equals signoff's extraction except for the resistor's name" -body {
    drawn_copy eb_ptat
} -result {6 1}

cleanupTests
