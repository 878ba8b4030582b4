# usage: tclsh scripts/flow.tcl
# places and routes eb_seq with the stock OpenROAD flow in build/flow, times the
# final design one corner at a time and prints its violations and worst slacks

package require fileutil

set lib_dir $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set derate 0.05

# name, Liberty, check, path delay
set corners [list \
    [list slow $lib_dir/sky130_fd_sc_hd__ss_n40C_1v60.lib setup max] \
    [list fast $lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib hold  min]]

# report reading

proc last_match {text pattern what} {
    set matches [regexp -all -inline -line $pattern $text]
    if {[llength $matches] == 0} {
        error "no $what"
    }
    return [scan [lindex $matches end] %d]
}

# the detailed router's count after its last iteration
proc route_drc {text} {
    last_match $text {^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$} "DRC count in the route log"
}

# nets that break the antenna rule in the check after the last repair; each net's
# pins are part of it, so pins are not counted again
proc antenna_nets {text} {
    last_match $text {^\[INFO ANT-0002\] Found (\d+) net violations\.$} "antenna check in the route log"
}

# rows of the final report's max slew, capacitance and fanout section
proc drv_violations {text} {
    set lines [split $text \n]
    set start [lsearch -regexp $lines {report_check_types -max_slew -max_cap -max_fanout -violators$}]
    if {$start < 0} {
        error "no max slew, capacitance and fanout section in the final report"
    }
    set count 0
    foreach line [lrange $lines $start+1 end] {
        set line [string trim $line]
        if {[string match ===* $line]} {
            return $count
        }
        if {$line eq "" || [string match ---* $line] || [regexp {^max (slew|capacitance|fanout)$} $line]
                || [regexp {^Pin\s+Limit\s+(Slew|Cap|Fanout)\s+Slack$} $line]} {
            continue
        }
        if {![regexp {^\S+\s+[-\d.]+\s+[-\d.]+\s+[-\d.]+\s+\((VIOLATED|MET)\)$} $line -> state]} {
            error "unread line in the final report: $line"
        }
        if {$state eq "VIOLATED"} {
            incr count
        }
    }
    error "the max slew, capacitance and fanout section of the final report has no end"
}

# least slack of the endpoint table that report_checks -format end prints for a group
proc worst_slack {text group} {
    set lines [split $text \n]
    set start [lsearch -exact $lines "$group group tck"]
    if {$start < 0} {
        error "no $group group in the timing report"
    }
    set worst {}
    set rows 0
    set table 0
    foreach line [lrange $lines $start+1 end] {
        set line [string trim $line]
        if {!$table} {
            if {[string match ---* $line]} {
                set table 1
            } elseif {$line ne "" && ![string match "Required*" $line]
                    && ![regexp {^Endpoint\s+Delay\s+Delay\s+Slack$} $line]} {
                error "unread line in the $group group: $line"
            }
            continue
        }
        if {$line eq ""} {
            break
        }
        if {![regexp {^\S+(?: \([^)]*\))?\s+(\S+)\s+(\S+)\s+(\S+) \((MET|VIOLATED)\)$} $line -> required actual slack state]} {
            error "unread line in the $group group: $line"
        }
        if {![regexp {^-?\d+(\.\d+)?$} $slack]} {
            error "slack '$slack' of the $group group is not a number"
        }
        if {($slack < 0) != ($state eq "VIOLATED")} {
            error "slack $slack of the $group group is marked $state"
        }
        if {$worst eq "" || $slack < $worst} {
            set worst $slack
        }
        incr rows
    }
    if {$rows == 0} {
        error "no endpoint in the $group group"
    }
    return $worst
}

# one corner in its own OpenROAD session

proc timing_script {results liberty derate check path} {
    set late [expr {1.0 + $derate}]
    set early [expr {1.0 - $derate}]
    join [list \
        "read_liberty $liberty" \
        "read_db $results/6_final.odb" \
        "read_sdc $results/6_final.sdc" \
        "read_spef $results/6_final.spef" \
        "set_propagated_clock \[all_clocks\]" \
        "set_timing_derate -late $late" \
        "set_timing_derate -early $early" \
        "report_checks -path_delay $path -format end -group_path_count 1000 -endpoint_path_count 1 -digits 4" \
        "puts \"timing of the $check check done\""] \n
}

proc time_corner {work results corner derate} {
    lassign $corner name liberty check path
    set script [file join $work sta_$name.tcl]
    set log [file join $work sta_$name.log]
    fileutil::writeFile $script [timing_script $results $liberty $derate $check $path]\n
    if {[catch {exec openroad -exit -no_init -threads 1 $script > $log 2>@1}]} {
        error "OpenROAD failed in the $name corner's timing, see $log"
    }
    set text [fileutil::cat $log]
    if {![string match "*timing of the $check check done*" $text]} {
        error "the $name corner's timing stopped early, see $log"
    }
    worst_slack $text [expr {$path eq "max" ? "max_delay/setup" : "min_delay/hold"}]
}

if {[info script] eq $::argv0} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    cd $root
    foreach name {FLOW_HOME PDK_ROOT} {
        if {![info exists ::env($name)]} {
            puts stderr "$name is not set"
            exit 1
        }
    }

    # a fresh run every time, since the stock flow does not see a changed config.mk
    set work [file join $root build flow]
    file delete -force $work
    file mkdir $work
    set log [file join $work make.log]
    set started [clock seconds]
    if {[catch {exec make -f $::env(FLOW_HOME)/Makefile DESIGN_CONFIG=[file join $root flow eb_seq config.mk] \
            WORK_HOME=$work > $log 2>@1}]} {
        puts [join [lrange [split [fileutil::cat $log] \n] end-30 end] \n]
        puts stderr "the stock flow failed, see $log"
        exit 1
    }
    puts "stock flow: [expr {[clock seconds] - $started}] s"

    set design $work/%s/sky130hd/eb_seq/base
    set results [format $design results]
    if {[catch {
        set route [fileutil::cat [format $design logs]/5_2_route.log]
        set drc [route_drc $route]
        set antennas [antenna_nets $route]
        set drv [drv_violations [fileutil::cat [format $design reports]/6_finish.rpt]]
        set slacks {}
        foreach corner $corners {
            lappend slacks [time_corner $work $results $corner $derate]
        }
    } message]} {
        puts stderr $message
        exit 1
    }
    lassign $slacks setup hold
    puts "route DRC $drc, antenna nets $antennas, max slew, capacitance and fanout $drv"
    puts "violations = [expr {$drc + $antennas + $drv}]"
    puts "setup_slack_ns = $setup"
    puts "hold_slack_ns = $hold"
}
