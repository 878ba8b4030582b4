package require tcltest 2
namespace import ::tcltest::*
package require fileutil

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root scripts crossings.tcl]


proc fields {entry keys} {
    set values {}
    foreach key $keys {
        lappend values [dict get $entry $key]
    }
    return $values
}

proc entry {verdict figure min max} {
    dict create row r verdict $verdict figure $figure min $min max $max
}

# row lines

test row-met "a met row gives its figure, unit, limit, netlist and verdict" -body {
    fields [parse_row "row drift, met on the schematic: 2.08131 % (at most 3) at ss_cold"] \
        {row verdict figure unit limit min max netlist where}
} -result {drift met 2.08131 % {at most 3} {} 3 {the schematic} ss_cold}

test row-missed "a missed row stays missed" -body {
    fields [parse_row "row drift_stretch, missed on the schematic: 2.08131 % (at most 1.5) at ss_cold"] \
        {verdict figure max}
} -result {missed 2.08131 1.5}

test row-window "a row with both bounds reads both" -body {
    fields [parse_row "row ok_rise, met on the schematic: 79.76787 % (at least 77, at most 83) at ss_cold"] \
        {verdict min max}
} -result {met 77 83}

test row-point "a row's own supply stays in its point" -body {
    dict get [parse_row "row startup_t90, met on the schematic: 4.59351 us (at most 20) at ss_cold vdd=1.6"] where
} -result {ss_cold vdd=1.6}

test row-no-unit "a row with no unit and no netlist, and the tail of a corner list" -body {
    fields [parse_row "row count, missed: 2 (at least 0, at most 1) at tt; 2 values from 2 to 2, 2 outside"] \
        {verdict figure unit netlist where}
} -result {missed 2 {} {} tt}

test row-not-measured "a row that was not measured fails" -body {
    fields [parse_row "row line, not measured: 1 of 1 runs gave no value: at tt_rlow, no line 'reg_pct = number' was printed"] \
        {verdict figure reason}
} -result {failed {} {1 of 1 runs gave no value: at tt_rlow, no line 'reg_pct = number' was printed}}

test row-garbled "a cut-off row line is an error" -body {
    parse_row "row drift, met on the schematic: 2.5141 % (at mo"
} -returnCodes error -result "unread row line: row drift, met on the schematic: 2.5141 % (at mo"

test row-nan "a figure that is not a number is an error" -body {
    parse_row "row drift, met on the schematic: nan % (at most 3) at tt"
} -returnCodes error -result "figure nan of row drift is not a number"

# run logs

test run-met "a run with met and missed rows has no failure" -body {
    lassign [read_run [fileutil::cat [file join $cases crossing_met.log]] 0 tempco ss_cold {drift drift_stretch}] entries failures
    list [llength $failures] [lmap entry $entries {dict get $entry verdict}]
} -result {0 {met missed}}

test run-two-points "a run with a figure line for each supply of its rows" -body {
    lassign [read_run [fileutil::cat [file join $cases crossing_startup.log]] 0 startup ss_cold \
        {startup_t90 startup_ok ok_after_outputs startup_t90_1v5 startup_ok_1v5}] entries failures
    list [llength $entries] $failures
} -result {5 {}}

test run-error "an ngspice error fails the run, never a pass" -body {
    lassign [read_run [fileutil::cat [file join $cases crossing_error.log]] 1 lstb ff_hot_1v6 {phase_margin phase_margin_ptat}] entries failures
    list [lmap entry $entries {dict get $entry verdict}] [llength $failures] \
        [string match "no figures: ngspice: Error: unknown subckt*" [lindex $failures 0]]
} -result {{failed failed} 3 1}

test run-no-figure "a run with no figure line and no rows fails" -body {
    lassign [read_run [fileutil::cat [file join $cases crossing_nofigure.log]] 0 line sf_cold {line}] entries failures
    list [llength $entries] $failures
} -result {0 {{no figure line for line at sf_cold} {not judged: line}}}

test run-garbled "a garbled row line fails the run" -body {
    lassign [read_run [fileutil::cat [file join $cases crossing_garbled.log]] 0 tempco sf_hot {drift drift_stretch}] entries failures
    list [lmap entry $entries {dict get $entry row}] $failures
} -result {drift_stretch {{unread row line: row drift, met on the schematic: 2.5141 % (at mo} {not judged: drift}}}

test run-not-measured "a row with no figure fails the run" -body {
    lassign [read_run [fileutil::cat [file join $cases crossing_not_measured.log]] 1 line tt_rlow {line}] entries failures
    list [dict get [lindex $entries 0] verdict] [llength $failures] [string match "row line not measured: *" [lindex $failures 0]]
} -result {failed 1 1}

test run-missing-row "a row of the bench that was not printed fails the run" -body {
    lassign [read_run [fileutil::cat [file join $cases crossing_met.log]] 0 tempco ss_cold {drift drift_stretch extra}] entries failures
    set failures
} -result {{not judged: extra}}

test run-exit-code "a run that exits non-zero with every row met fails" -body {
    lassign [read_run [fileutil::cat [file join $cases crossing_startup.log]] 1 startup ss_cold {}] entries failures
    set failures
} -result {{signoff exited with 1 though every row was met}}

test run-exit-missed "a run that exits non-zero for a missed row is read, not failed" -body {
    lassign [read_run [fileutil::cat [file join $cases crossing_missed.log]] 1 okthr ss_cold_rlow {ok_rise ok_edges}] entries failures
    list [lmap entry $entries {dict get $entry verdict}] $failures
} -result {{met missed} {}}

test run-sigma "a figure line with a spread in each value is read" -body {
    lassign [read_run "tempco tt mismatch: i0=9.5e-07..1.03e-06(sigma 1.38e-08), drift_pct=1.2..1.9(sigma 0.13)\nrow drift, met on the schematic: 1.9 % (at most 3) at tt sample 6" 0 tempco tt drift] entries failures
    list [dict get [lindex $entries 0] where] $failures
} -result {{tt sample 6} {}}

test run-other-crossing "figure lines of another crossing do not count" -body {
    lassign [read_run [fileutil::cat [file join $cases crossing_met.log]] 0 tempco ss_cold_typ {}] entries failures
    lindex $failures 0
} -result {no figure line for tempco at ss_cold_typ}

# worst of a row

test worse-at-most "the larger figure under a lone max, in both orders" -body {
    set low [entry met 1.2 {} 3]
    set high [entry met 2.5 {} 3]
    list [dict get [worse $low $high] figure] [dict get [worse $high $low] figure]
} -result {2.5 2.5}

test worse-at-least "the smaller figure over a lone min, in both orders" -body {
    set low [entry met 0.7 0.6 {}]
    set high [entry met 0.9 0.6 {}]
    list [dict get [worse $low $high] figure] [dict get [worse $high $low] figure]
} -result {0.7 0.7}

test worse-window "the figure nearer to either bound of a window, in both orders" -body {
    set near_max [entry met 82 77 83]
    set middle [entry met 79.5 77 83]
    set near_min [entry met 77.5 77 83]
    list [dict get [worse $near_max $middle] figure] [dict get [worse $middle $near_max] figure] \
        [dict get [worse $near_min $near_max] figure] [dict get [worse $near_max $near_min] figure]
} -result {82 82 77.5 77.5}

test worse-past-limit "the figure further past its limit, in both orders" -body {
    set little [entry missed 1.6 {} 1.5]
    set far [entry missed 2.8 {} 1.5]
    list [dict get [worse $little $far] figure] [dict get [worse $far $little] figure]
} -result {2.8 2.8}

test worse-verdict "missed over met and failed over missed, in both orders" -body {
    set met [entry met 2.9 {} 3]
    set missed [entry missed 3.1 {} 3]
    set failed [entry failed {} {} 3]
    list [dict get [worse $met $missed] verdict] [dict get [worse $missed $met] verdict] \
        [dict get [worse $missed $failed] verdict] [dict get [worse $failed $missed] verdict]
} -result {missed missed failed failed}

test worst-list "the worst of a list wherever it stands" -body {
    set list [list [entry met 1 {} 3] [entry met 2.7 {} 3] [entry met 2 {} 3]]
    list [dict get [worst $list] figure] [dict get [worst [lreverse $list]] figure]
} -result {2.7 2.7}

# configuration and table

test toml-corners "crossings become corners, typical passives and configured corners left out" -body {
    crossings_toml {{tt tt 1.8 27 typical} {sf_cold sf 1.6 -40 typical} {tt_rlow tt 1.8 27 low}} {{tt tt 1.8 27 typical}}
} -result {include = "signoff/bias.toml"

[[corner]]
name = "sf_cold"
process = "sf"
vdd = 1.6
temp = -40

[[corner]]
name = "tt_rlow"
process = "tt"
vdd = 1.8
temp = 27
res = "low"
cap = "low"
}

test toml-other-corner "a crossing that differs from the configured corner of its name fails" -body {
    crossings_toml {{ss_cold ss 1.6 -40 typical}} {{ss_cold ss 1.6 -40 high}}
} -returnCodes error -result {crossing ss_cold is not the configuration's corner ss_cold: ss_cold ss 1.6 -40 high}

test config-corners "the specification's corners, through the project's include" -body {
    set here [pwd]
    cd $root
    set corners [config_corners [read_config signoff/bias.toml]]
    cd $here
    list [lsearch -inline -index 0 $corners tt] [lsearch -inline -index 0 $corners ss_cold] \
        [lsearch -inline -index 0 $corners ff_hot]
} -result {{tt tt 1.8 27 typical} {ss_cold ss 1.6 -40 high} {ff_hot ff 1.98 85 low}}

test spec-stretch "the project's rows, through its include, with stretch and corners" -body {
    set here [pwd]
    cd $root
    set rows [spec_rows [read_config signoff/bias.toml]]
    cd $here
    list [dict get $rows drift_stretch stretch] [dict get $rows startup_ok_1v5 stretch] \
        [dict get $rows drift stretch] [dict get $rows supply_current corners] \
        [dict get $rows mc_sigma samples] [dict get $rows ok_rise bench]
} -result {1 1 0 tt 30 okthr}

test report-failures "a failed run is listed and counted, a missed row stays missed" -body {
    set spec [dict create drift {stretch 0 corners {} samples 0 bench tempco} \
        drift_stretch {stretch 1 corners {} samples 0 bench tempco}]
    lassign [read_run [fileutil::cat [file join $cases crossing_met.log]] 0 tempco ss_cold {drift drift_stretch}] entries failures
    set results [list [list ss_cold tempco $entries $failures] \
        [list ss_cold lstb {} {{no figure line for lstb at ss_cold} {not judged: phase_margin}}]]
    set text [report {{ss_cold ss 1.6 -40 high}} $results $spec {tempco lstb} {} {}]
    list [string match "This file is written by `make crossings` from scripts/crossings.tcl*" $text] \
        [regexp -line {^\| ss_cold \| 1 \| 1 \| 0 \| 1 \|$} $text] \
        [regexp -line {^\| ss_cold \| lstb \| no figure line for lstb at ss_cold. not judged: phase_margin \|$} $text] \
        [regexp -line {^\| ss_cold \| tempco \| drift_stretch \|  \| 2.08131 % \| at most 1.5 \| missed \| the schematic \| stretch \|$} $text]
} -result {1 1 1 1}

test changed-inputs "a file rebuilt, removed or added during the runs is named" -body {
    changed {a {1 10} b {1 10} c {1 10}} {a {1 10} b {2 10} d {1 10}}
} -result {b c d}

test report-changed "a table made while its inputs changed says so" -body {
    set text [report {} {} {} {} {} {} {build/sim/eb_core.spice}]
    regexp -line {^These files changed while the runs went on.*counts as failed: build/sim/eb_core.spice\.$} $text
} -result 1

cleanupTests
