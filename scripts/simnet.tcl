# usage: tclsh scripts/simnet.tcl [-extracted] IN.spice OUT.spice
# the simulated copy of a cell's netlist: the kit's res_xhigh_po becomes
# res_xhigh_po_tc, whose body keeps the kit's tc1 and tc2 in ngspice

proc require_subckt {text} {
    if {![regexp -line {^\.subckt } $text]} {
        error "no .subckt line: the netlist must have its top cell as a subcircuit"
    }
}

proc simnet {text} {
    set count [regsub -all {\msky130_fd_pr__res_xhigh_po\M} $text res_xhigh_po_tc text]
    require_subckt $text
    return [list $text $count]
}

# an extraction names the kit's fixed-width subcircuits (sky130_fd_pr__res_xhigh_po_1p41 and
# the like), whose width is in the name, so the width becomes a parameter of the copy
proc extracted_simnet {text} {
    set lines {}
    set count 0
    foreach line [split $text \n] {
        if {[regexp {^(.*?)\msky130_fd_pr__res_xhigh_po_(\d+)p(\d+)\M(.*)$} $line -> head whole fraction tail]} {
            if {[regexp -nocase {\mw\s*=} $tail]} {
                error "a fixed-width resistor with its own width: $line"
            }
            set line "${head}res_xhigh_po_tc w=$whole.$fraction$tail"
            incr count
        } elseif {[regexp {\msky130_fd_pr__res_xhigh_po\M} $line]} {
            error "a resistor without its fixed width in an extraction: $line"
        }
        lappend lines $line
    }
    if {$count == 0} {
        error "no res_xhigh_po in the extraction"
    }
    require_subckt $text
    return [list [join $lines \n] $count]
}

if {[info script] eq $::argv0} {
    set extracted [expr {[lindex $argv 0] eq "-extracted"}]
    if {$extracted} {
        set argv [lrange $argv 1 end]
    }
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh simnet.tcl \[-extracted\] IN.spice OUT.spice"
        exit 2
    }
    lassign $argv in out
    set handle [open $in]
    set text [read $handle]
    close $handle
    if {$extracted} {
        lassign [extracted_simnet $text] text count
    } else {
        lassign [simnet $text] text count
    }
    set handle [open $out w]
    puts -nonewline $handle "* written by scripts/simnet.tcl from $in\n$text"
    close $handle
    puts "$out: $count resistors renamed"
}
