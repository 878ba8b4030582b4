# usage: tclsh scripts/seq.tcl [FOLDER]
# runs the sequencer's bench and reset test in Icarus, on the RTL and on the
# gate-level netlist, in FOLDER (default $SIGNOFF_DIR), and prints their counts

package require fileutil

# the one line "NAME = N" that a bench ends with
proc bench_count {text name} {
    set values [regexp -all -inline -line "^$name = (\\S*)\\s*\$" $text]
    if {[llength $values] == 0} {
        error "no line '$name = N' in the simulator's output"
    }
    if {[llength $values] > 2} {
        error "more than one line '$name = N' in the simulator's output"
    }
    set value [lindex $values 1]
    if {![string is digit -strict $value]} {
        error "'$name = $value' is not a count"
    }
    return [scan $value %d]
}

proc fail_lines {text} {
    regexp -all -inline -line {^FAIL .*$} $text
}

proc simulate {folder label bench sources defines} {
    set image [file join $folder $label.vvp]
    set log [file join $folder $label.log]
    exec iverilog -g2012 -Wno-timescale -I benches {*}$defines -o $image $bench {*}$sources \
        > [file join $folder $label.compile.log] 2>@1
    exec vvp -n $image > $log 2>@1
    return [fileutil::cat $log]
}

if {[info script] eq $::argv0} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    cd $root
    if {[llength $argv] == 1} {
        set folder [lindex $argv 0]
    } elseif {[info exists ::env(SIGNOFF_DIR)]} {
        set folder $::env(SIGNOFF_DIR)
    } else {
        puts stderr "usage: tclsh scripts/seq.tcl FOLDER (or with SIGNOFF_DIR set)"
        exit 2
    }
    file mkdir $folder

    # the gate-level netlist is the one that eb_top simulates, so it must be current
    set netlist build/seq/eb_seq.v
    if {![file exists $netlist]} {
        puts stderr "$netlist is missing: run make build/seq/eb_seq.v"
        exit 1
    }
    foreach source {rtl/eb_seq.sv synth/eb_seq.tcl} {
        if {[file mtime $source] > [file mtime $netlist]} {
            puts stderr "$netlist is older than $source: run make build/seq/eb_seq.v"
            exit 1
        }
    }
    set cells $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
    set gates [list $cells/primitives.v $cells/sky130_fd_sc_hd.v $netlist]
    set gate_defines {-DGATES -DFUNCTIONAL -DUNIT_DELAY=#1}

    set runs [list \
        [list bench_rtl   benches/eb_seq_tb.sv    rtl/eb_seq.sv {}            failures] \
        [list bench_gates benches/eb_seq_tb.sv    $gates        $gate_defines failures] \
        [list reset_rtl   benches/eb_seq_reset.sv rtl/eb_seq.sv {}            x_outputs] \
        [list reset_gates benches/eb_seq_reset.sv $gates        $gate_defines x_outputs]]
    set totals {failures 0 x_outputs 0}
    foreach run $runs {
        lassign $run label bench sources defines name
        if {[catch {simulate $folder $label $bench $sources $defines} text]} {
            puts stderr "$label: $text"
            exit 1
        }
        if {[catch {bench_count $text $name} count]} {
            puts stderr "$label: $count"
            exit 1
        }
        foreach line [fail_lines $text] {
            puts "$label: $line"
        }
        puts "$label: $name $count"
        dict incr totals $name $count
    }
    dict for {name count} $totals {
        puts "$name = $count"
    }
}
