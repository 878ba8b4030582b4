package require tcltest 2
namespace import ::tcltest::*
package require fileutil

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts corner.tcl]
set lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice
set cells $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]
set work [makeDirectory bench_cases]

# the core as the whole-circuit benches simulate it
set core [file join $root build sim eb_core_extracted.spice]


# the bench op at tt with the given netlist of eb_core; returns ngspice's output
proc run_op {name core_text} {
    global lib root work cells
    set bench [fileutil::cat [file join $root benches op.sp]]
    set bench [string map [list \
        ".include ../spice/eb_analog.spice" ".include $root/spice/eb_analog.spice" \
        ".include outputs.spice" ".include $root/benches/outputs.spice" \
        ".include taps_off.spice" ".include $root/benches/taps_off.spice"] $bench]
    set core_file [file join $work $name.core.spice]
    set handle [open $core_file w]
    puts $handle $core_text
    close $handle
    set deck [file join $work $name.sp]
    set handle [open $deck w]
    puts $handle "* op with a given core netlist"
    puts $handle [corner_cards $lib tt typ]
    puts $handle ".include $root/models/res_xhigh_po_tc.spice"
    puts $handle ".include $core_file"
    foreach cell {eb_mirror eb_ptat eb_cmp eb_mux} {
        puts $handle ".include [file join $root build sim $cell.spice]"
    }
    puts $handle ".include $cells"
    puts $handle [join [lrange [split $bench \n] 1 end] \n]
    close $handle
    catch {exec ngspice -b $deck 2>@1} log
    return $log
}

test probe-present "op reads the injector's gate from its labelled net" -body {
    set log [run_op present [fileutil::cat $core]]
    regexp -line {^inj_mv\s*=\s*(\S+)} $log -> value
    string is double -strict $value
} -result 1

test probe-missing "a net missing from the core's netlist fails loudly, with no figure" -body {
    set text [regsub -all -nocase {\minj\M} [fileutil::cat $core] inj_unlabelled]
    set log [run_op missing $text]
    list [regexp {no such vector} $log] [regexp -line {^inj_mv\s*=} $log]
} -result {1 0}

# a known offset at the ota's input: a source in series with the gate of every device of its va side
proc with_offset {text volts} {
    set count [regsub -all -line -nocase {^(\S+ VGO) VA (TAIL )} $text {\1 VA_OFFSET \2} text]
    if {$count == 0} {
        error "no device of the ota's va side in the netlist"
    }
    regsub -line -nocase {^\.ends\M} $text "voffset VA_OFFSET VA $volts\n.ends" text
    return $text
}

foreach volts {6m -6m} {
    test offset-$volts "an ota offset of $volts is not taken for a false state" -body {
        set log [run_op offset$volts [with_offset [fileutil::cat $core] $volts]]
        regexp -line {^core_ok\s*=\s*(\S+)} $log -> state
        regexp -line {^iout_min_ua\s*=\s*(\S+)} $log -> current
        list [expr {$state == 1}] [expr {$current > 0.9 && $current < 1.1}]
    } -result {1 1}
}

test offset-no-device "a netlist without the ota's va side fails" -body {
    with_offset ".subckt eb_core VDD VSS\n.ends" 6m
} -returnCodes error -result "no device of the ota's va side in the netlist"

cleanupTests
