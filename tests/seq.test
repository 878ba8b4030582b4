package require tcltest 2
namespace import ::tcltest::*
package require fileutil

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
configure -tmpdir [file join $root build tests seq]
file mkdir [file join $root build tests seq]
foreach script {seq flow} {
    source [file join $root scripts $script.tcl]
}

proc case {name} {
    fileutil::cat [file join $::cases $name]
}

proc setup_table {args} {
    set lines [list "max_delay/setup group tck" "" "Endpoint Delay Delay Slack" [string repeat - 20]]
    foreach {endpoint slack state} $args {
        lappend lines "$endpoint (sky130_fd_sc_hd__dfrtp_1)  999.0000  1.0000  $slack ($state)"
    }
    join [concat $lines {{} {timing of the setup check done}}] \n
}

# route log

test route-drc-last "the DRC count is the router's last, not its first or largest" -body {
    route_drc [case flow_route.log]
} -result 4

test route-drc-missing "a route log without a DRC count fails" -body {
    route_drc "\[INFO DRT-0198\] Complete detail routing."
} -returnCodes error -result "no DRC count in the route log"

test route-drc-garbled "a DRC count that is not a number is not read" -body {
    route_drc "\[INFO DRT-0199\]   Number of violations = many."
} -returnCodes error -result "no DRC count in the route log"

test antenna-last "antenna nets come from the check after the last repair" -body {
    antenna_nets [case flow_route.log]
} -result 1

test antenna-last-reversed "with the checks in the other order the other count is read" -body {
    antenna_nets "\[INFO ANT-0002\] Found 1 net violations.\n\[INFO ANT-0002\] Found 2 net violations."
} -result 2

test antenna-missing "a route log without an antenna check fails" -body {
    antenna_nets "\[INFO DRT-0199\]   Number of violations = 0."
} -returnCodes error -result "no antenna check in the route log"

# final report

test drv-count "violated slew and capacitance rows are counted, up to the next section" -body {
    drv_violations [case flow_finish.rpt]
} -result 3

test drv-clean "an empty violator section counts zero" -body {
    drv_violations [case flow_finish_clean.rpt]
} -result 0

test drv-missing "a final report without the violator section fails" -body {
    drv_violations "finish report_worst_slack\nworst slack max 597.91\n"
} -returnCodes error -result "no max slew, capacitance and fanout section in the final report"

test drv-garbled "a row that can't be read fails" -body {
    drv_violations [string map {{1.66   -0.16} {1.66 slack}} [case flow_finish.rpt]]
} -returnCodes error -match glob -result "unread line in the final report: _42_/Y*"

test drv-no-end "a section cut off before its end fails" -body {
    set text [case flow_finish.rpt]
    drv_violations [string range $text 0 [string first "max capacitance" $text]-1]
} -returnCodes error -match glob -result "*section of the final report has no end"

# timing sessions

test slack-setup "the least setup slack of the endpoint table" -body {
    worst_slack [case flow_sta_slow.log] max_delay/setup
} -result 597.4737

test slack-hold-negative "a violated hold slack keeps its sign" -body {
    worst_slack [case flow_sta_fast.log] min_delay/hold
} -result -0.1247

test slack-order "the worst of unequal slacks, first in the table" -body {
    worst_slack [setup_table a/D 2.5 MET b/D 7.25 MET] max_delay/setup
} -result 2.5

test slack-order-reversed "the worst of unequal slacks, last in the table" -body {
    worst_slack [setup_table a/D 7.25 MET b/D 2.5 MET] max_delay/setup
} -result 2.5

test slack-wrong-group "a session that timed the other check fails" -body {
    worst_slack [case flow_sta_fast.log] max_delay/setup
} -returnCodes error -result "no max_delay/setup group in the timing report"

test slack-empty "a group with no endpoint fails" -body {
    worst_slack [setup_table] max_delay/setup
} -returnCodes error -result "no endpoint in the max_delay/setup group"

test slack-garbled "a slack that is not a number fails" -body {
    worst_slack [setup_table a/D 2.5x MET] max_delay/setup
} -returnCodes error -result "slack '2.5x' of the max_delay/setup group is not a number"

test slack-infinite "an unconstrained slack fails" -body {
    worst_slack [setup_table a/D INF MET] max_delay/setup
} -returnCodes error -result "slack 'INF' of the max_delay/setup group is not a number"

test slack-state "a negative slack marked as met fails" -body {
    worst_slack [setup_table a/D -2.5 MET] max_delay/setup
} -returnCodes error -result "slack -2.5 of the max_delay/setup group is marked MET"

test slack-unread "a line in the table that can't be read fails" -body {
    worst_slack [string map {{  4.8993  994.3392 (MET)} {  wrapped}} [case flow_sta_slow.log]] max_delay/setup
} -returnCodes error -match glob -result "unread line in the max_delay/setup group: en_sync*"

test timing-derate "each session derates late paths by 1.05 and early paths by 0.95" -body {
    set text [timing_script results slow.lib $derate setup max]
    list [regexp -line {^set_timing_derate -late 1.05$} $text] [regexp -line {^set_timing_derate -early 0.95$} $text] \
        [regexp -line {^report_checks -path_delay max } $text] [regexp -line {^read_liberty slow.lib$} $text]
} -result {1 1 1 1}

test timing-corners "setup is timed at the slow corner, hold at the fast one" -body {
    lmap corner $corners {
        lassign $corner name liberty check path
        list $name [file tail $liberty] $check $path
    }
} -result {{slow sky130_fd_sc_hd__ss_n40C_1v60.lib setup max} {fast sky130_fd_sc_hd__ff_n40C_1v95.lib hold min}}

# simulator output

test count-read "the bench's count is read" -body {
    bench_count [case seq_bench.log] failures
} -result 1

test count-missing "a log without the count fails" -body {
    bench_count [string map {{failures = 1} {}} [case seq_bench.log]] failures
} -returnCodes error -result "no line 'failures = N' in the simulator's output"

test count-other-name "the reset test's count is not taken for the bench's" -body {
    bench_count "x_outputs = 0" failures
} -returnCodes error -result "no line 'failures = N' in the simulator's output"

test count-garbled "a count that is not a number fails" -body {
    bench_count "failures = 1x" failures
} -returnCodes error -result "'failures = 1x' is not a count"

test count-twice "two counts fail" -body {
    bench_count "failures = 0\nfailures = 2" failures
} -returnCodes error -result "more than one line 'failures = N' in the simulator's output"

test fail-lines "the failing checks' messages are kept" -body {
    fail_lines [case seq_bench.log]
} -result {{FAIL low_in_step_5: test_ok 1 with done, wanted 0 at 1966.0 us}}

test simulate-missing "a bench that does not compile fails" -setup {
    set folder [makeDirectory sim]
} -body {
    simulate $folder missing [file join $cases no_such_bench.sv] {} {}
} -cleanup {
    removeDirectory sim
} -returnCodes error -match glob -result "*"

cleanupTests
