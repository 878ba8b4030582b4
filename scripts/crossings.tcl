# usage: tclsh scripts/crossings.tcl
# each block's shortest bench once at every crossing of process, supply,
# temperature and passives, through signoff sim, into doc/crossings.md

# name process vdd temp passives
set crossings {
    {tt             tt 1.8  27  typical}
    {ss_cold        ss 1.6  -40 high}
    {ff_hot         ff 1.98 85  low}
    {ss_cold_typ    ss 1.6  -40 typical}
    {ss_cold_rlow   ss 1.6  -40 low}
    {ff_hot_1v6     ff 1.6  85  low}
    {ff_hot_1v6_typ ff 1.6  85  typical}
    {ff_cold_rhigh  ff 1.98 -40 high}
    {ff_rhigh_1v6   ff 1.6  -40 high}
    {tt_rlow        tt 1.8  27  low}
    {tt_rhigh       tt 1.8  27  high}
    {sf_cold        sf 1.6  -40 typical}
    {fs_cold        fs 1.6  -40 typical}
    {sf_hot         sf 1.98 85  typical}
    {fs_hot         fs 1.98 85  typical}
}
set benches {op tempco line lstb startup okthr}
set top_crossings {ss_cold_typ ff_hot_1v6 sf_cold fs_cold}
set jobs_at_once 3

# configuration

proc toml_strings {text} {
    lmap item [regexp -all -inline {"[^"]*"} $text] {string trim $item \"}
}

# only the flat key = value lines of [[spec]] and [[corner]] tables are read,
# which is all that the project's configurations hold there
proc read_config {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set tables {}
    set includes {}
    set type {}
    set fields {}
    foreach line [concat [split $text \n] {{[end]}}] {
        set line [string trim $line]
        if {[regexp {^\[\[?([^\]]+)\]\]?} $line -> table]} {
            if {$type in {spec corner}} {
                lappend tables [list $type $fields]
            }
            set type $table
            set fields {}
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.*?)\s*(#[^"]*)?$} $line -> key value]} {
            continue
        }
        if {$type eq "" && $key eq "include"} {
            lappend includes {*}[toml_strings $value]
        } elseif {$type in {spec corner}} {
            if {[regexp {^"([^"]*)"$} $value -> bare]} {
                set value $bare
            }
            dict set fields $key $value
        }
    }
    foreach include $includes {
        lappend tables {*}[read_config $include]
    }
    return $tables
}

proc spec_rows {tables} {
    set rows [dict create]
    foreach table $tables {
        lassign $table type fields
        if {$type ne "spec" || ![dict exists $fields name]} {
            continue
        }
        set row [dict create stretch 0 corners {} samples 0 bench {}]
        if {[dict exists $fields figure]} {
            dict set row bench [lindex [split [dict get $fields figure] .] 0]
        }
        if {[dict exists $fields stretch]} {
            dict set row stretch [expr {[dict get $fields stretch] eq "true"}]
        }
        if {[dict exists $fields corners]} {
            dict set row corners [toml_strings [dict get $fields corners]]
        }
        if {[dict exists $fields samples]} {
            dict set row samples [dict get $fields samples]
        }
        dict set rows [dict get $fields name] $row
    }
    return $rows
}

# corners as crossings: name process vdd temp passives
proc config_corners {tables} {
    set corners {}
    foreach table $tables {
        lassign $table type fields
        if {$type ne "corner"} {
            continue
        }
        set passives typical
        if {[dict exists $fields res]} {
            set passives [dict get $fields res]
        }
        lappend corners [list [dict get $fields name] [dict get $fields process] \
            [dict get $fields vdd] [dict get $fields temp] $passives]
    }
    return $corners
}

# a crossing that the configuration already holds as a corner is not written
# again, and must match it
proc crossings_toml {crossings corners} {
    set lines [list {include = "signoff/bias.toml"}]
    foreach crossing $crossings {
        lassign $crossing name process vdd temp passives
        set same [lsearch -inline -index 0 $corners $name]
        if {$same ne ""} {
            lassign $same - other_process other_vdd other_temp other_passives
            if {$process ne $other_process || $vdd != $other_vdd || $temp != $other_temp
                    || $passives ne $other_passives} {
                error "crossing $name is not the configuration's corner $name: $same"
            }
            continue
        }
        lappend lines "" {[[corner]]} "name = \"$name\"" "process = \"$process\"" \
            "vdd = $vdd" "temp = $temp"
        if {$passives ne "typical"} {
            lappend lines "res = \"$passives\"" "cap = \"$passives\""
        }
    }
    return "[join $lines \n]\n"
}

# reading a run

proc parse_limit {text} {
    set min {}
    set max {}
    foreach part [split $text ,] {
        set part [string trim $part]
        if {[regexp {^at least (\S+)$} $part -> value] && [string is double -strict $value]} {
            set min $value
        } elseif {[regexp {^at most (\S+)$} $part -> value] && [string is double -strict $value]} {
            set max $value
        } else {
            error "unread limit: $text"
        }
    }
    return [list $min $max]
}

# a row line as a dict: row, verdict (met, missed or failed), figure, unit,
# limit, min, max, netlist, where and reason
proc parse_row {line} {
    if {![regexp {^row ([\w.-]+), (.*)$} $line -> row rest]} {
        error "unread row line: $line"
    }
    set entry [dict create row $row verdict failed figure {} unit {} limit {} \
        min {} max {} netlist {} where {} reason {}]
    if {[regexp {^not measured: (.*)$} $rest -> reason]} {
        return [dict replace $entry reason $reason]
    }
    if {![regexp {^(met|missed)(?: on ([^:]+))?: (\S+)(?: ([^(]*?))? \(([^)]*)\) at (.+)$} \
            $rest -> verdict netlist figure unit limit where]} {
        error "unread row line: $line"
    }
    # tcl reads nan and inf as doubles, which no limit can judge
    if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $figure]} {
        error "figure $figure of row $row is not a number"
    }
    lassign [parse_limit $limit] min max
    regsub {;.*$} $where {} where
    set entry [dict replace $entry verdict $verdict figure $figure unit $unit \
        limit $limit min $min max $max netlist $netlist where [string trim $where]]
    return $entry
}

# one run's printed lines, with its exit code and the rows its bench must judge;
# returns the row entries and the reasons for which the run failed
proc read_run {text code bench crossing expected} {
    set entries {}
    set failures {}
    set figures 0
    foreach line [split $text \n] {
        set line [string trimright $line]
        if {[string match "row *" $line]} {
            if {[catch {parse_row $line} entry]} {
                lappend failures $entry
            } else {
                lappend entries $entry
            }
        } elseif {[regexp "^[list $bench] [list $crossing](?: \[^:\]*)?: (.*)$" $line -> content]} {
            if {[regexp {^\w+=[^,=]+(, \w+=[^,=]+)*$} $content]} {
                incr figures
            } else {
                lappend failures "no figures: $content"
            }
        } elseif {[string match "SIGNOFF ERROR*" $line] || [string match "Traceback*" $line]} {
            lappend failures $line
        }
    }
    if {$figures == 0 && [llength $failures] == 0} {
        lappend failures "no figure line for $bench at $crossing"
    }
    set seen [lmap entry $entries {dict get $entry row}]
    set missing {}
    foreach row $expected {
        if {$row ni $seen} {
            lappend missing $row
        }
    }
    if {[llength $missing] > 0} {
        lappend failures "not judged: [join $missing {, }]"
    }
    if {[llength $entries] == 0 && [llength $failures] == 0} {
        lappend failures "no row was judged"
    }
    foreach entry $entries {
        if {[dict get $entry verdict] ne "failed"} {
            continue
        }
        if {[dict get $entry figure] eq ""} {
            lappend failures "row [dict get $entry row] not measured: [dict get $entry reason]"
        } else {
            lappend failures "row [dict get $entry row]: [dict get $entry reason]"
        }
    }
    # signoff exits with 1 for a missed row that is not a stretch row
    set judged 0
    foreach entry $entries {
        if {[dict get $entry verdict] ne "met"} {
            set judged 1
        }
    }
    if {$code != 0 && !$judged && [llength $failures] == 0} {
        lappend failures "signoff exited with $code though every row was met"
    }
    return [list $entries $failures]
}

# worst of a row

proc margin {entry} {
    set figure [dict get $entry figure]
    set margins {}
    if {[dict get $entry min] ne ""} {
        lappend margins [expr {$figure - [dict get $entry min]}]
    }
    if {[dict get $entry max] ne ""} {
        lappend margins [expr {[dict get $entry max] - $figure}]
    }
    return [tcl::mathfunc::min {*}$margins]
}

# a failed entry is worse than a missed one, a missed one than a met one, and
# between equals the one nearer to (or further past) its limit; ties keep the first
proc worse {first second} {
    set rank {met 0 missed 1 failed 2}
    set a [dict get $rank [dict get $first verdict]]
    set b [dict get $rank [dict get $second verdict]]
    if {$a != $b} {
        return [expr {$a > $b ? $first : $second}]
    }
    if {$a == 2} {
        return $first
    }
    return [expr {[margin $second] < [margin $first] ? $second : $first}]
}

proc worst {entries} {
    set result [lindex $entries 0]
    foreach entry [lrange $entries 1 end] {
        set result [worse $result $entry]
    }
    return $result
}

# table

proc cell {text} {
    string map {| \\| \n " "} $text
}

proc shorten {text} {
    if {[string length $text] > 200} {
        set text "[string range $text 0 196]..."
    }
    return $text
}

proc figure_text {entry} {
    if {[dict get $entry verdict] eq "failed" && [dict get $entry figure] eq ""} {
        return "not measured"
    }
    string trim "[dict get $entry figure] [dict get $entry unit]"
}

proc note_text {spec row} {
    set notes {}
    if {[dict exists $spec $row]} {
        if {[dict get $spec $row stretch]} {
            lappend notes stretch
        }
        set corners [dict get $spec $row corners]
        if {[llength $corners] > 0} {
            lappend notes "specified at [join $corners {, }] only"
        }
    }
    join $notes ", "
}

# results: a list of {crossing bench entries failures}
proc report {crossings results spec benches top_crossings configured {changed {}}} {
    set out {}
    lappend out "This file is written by `make crossings` from scripts/crossings.tcl, and edits by hand are lost on its next run." ""
    lappend out "# Crossings" ""
    lappend out "Each block's shortest testbench is run once at every crossing below with `signoff sim`, on signoff/bias.toml with the crossings added as corners. Every row of a bench is judged at each crossing, including rows that the specification names at fewer corners, which are marked in the notes. Stretch rows gate nothing. The testbench tempco sweeps the temperature from -40 to 85 C and line the supply from 1.6 to 1.98 V, so at those two the crossing's own temperature or supply does not apply. The start-up rows run at the supply that their own `at` sets. Rows with mismatch samples are left out (`--samples 0`), because each run is one simulation of the nominal circuit. A run that could not be read, and a row that was not measured, count as failed. Crossings marked as configured are corners of signoff/bias.toml or of the specification itself." ""
    if {[llength $changed] > 0} {
        lappend out "These files changed while the runs went on, so the table can mix two versions of the design and counts as failed: [join $changed {, }]." ""
    }
    lappend out "## Crossings" ""
    lappend out "| Crossing | Process | VDD (V) | Temperature (C) | Resistors and capacitors | Testbenches |"
    lappend out "|---|---|---|---|---|---|"
    foreach crossing $crossings {
        lassign $crossing name process vdd temp passives
        set run $benches
        if {$name in $top_crossings} {
            lappend run top
        }
        set label $name
        if {$name in $configured} {
            set label "$name (configured)"
        }
        lappend out "| $label | $process | $vdd | $temp | $passives | [join $run {, }] |"
    }
    lappend out ""

    set all {}
    set run_failures {}
    foreach result $results {
        lassign $result crossing bench entries failures
        foreach entry $entries {
            lappend all [list $crossing $bench $entry]
        }
        foreach failure $failures {
            lappend run_failures [list $crossing $bench $failure]
        }
    }

    lappend out "## Summary" ""
    lappend out "| Crossing | Rows met | Rows missed | Rows failed | Runs failed |"
    lappend out "|---|---|---|---|---|"
    foreach crossing $crossings {
        set name [lindex $crossing 0]
        set count [dict create met 0 missed 0 failed 0]
        foreach item $all {
            lassign $item at bench entry
            if {$at eq $name} {
                dict incr count [dict get $entry verdict]
            }
        }
        set runs {}
        foreach failure $run_failures {
            if {[lindex $failure 0] eq $name && [lindex $failure 1] ni $runs} {
                lappend runs [lindex $failure 1]
            }
        }
        lappend out "| $name | [dict get $count met] | [dict get $count missed] | [dict get $count failed] | [llength $runs] |"
    }
    lappend out ""

    lappend out "## Failed runs" ""
    if {[llength $run_failures] == 0} {
        lappend out "Every run gave its figures and judged its rows." ""
    } else {
        lappend out "| Crossing | Testbench | Reason |" "|---|---|---|"
        foreach result $results {
            lassign $result crossing bench entries failures
            if {[llength $failures] > 0} {
                set reasons [lmap failure $failures {shorten $failure}]
                lappend out "| $crossing | $bench | [cell [join $reasons {. }]] |"
            }
        }
        lappend out ""
    }

    lappend out "## Missed and failed rows" ""
    set bad {}
    foreach item $all {
        lassign $item crossing bench entry
        if {[dict get $entry verdict] ne "met"} {
            lappend bad $item
        }
    }
    if {[llength $bad] == 0} {
        lappend out "Every judged row is met." ""
    } else {
        lappend out "| Crossing | Row | Figure | Limit | Verdict | Note |" "|---|---|---|---|---|---|"
        foreach item $bad {
            lassign $item crossing bench entry
            set row [dict get $entry row]
            set note [note_text $spec $row]
            if {[dict get $entry reason] ne ""} {
                set note [string trim "$note [shorten [dict get $entry reason]]"]
            }
            lappend out "| $crossing | $row | [cell [figure_text $entry]] | [dict get $entry limit] | [dict get $entry verdict] | [cell $note] |"
        }
        lappend out ""
    }

    lappend out "## Worst of each row" ""
    lappend out "| Row | Testbench | Limit | Worst | At | Verdict | Note |"
    lappend out "|---|---|---|---|---|---|---|"
    set byrow [dict create]
    set bench_of [dict create]
    foreach item $all {
        lassign $item crossing bench entry
        set row [dict get $entry row]
        dict set bench_of $row $bench
        if {[dict get $entry where] eq ""} {
            dict set entry where $crossing
        }
        dict lappend byrow $row $entry
    }
    dict for {row entries} $byrow {
        set entry [worst $entries]
        lappend out "| $row | [dict get $bench_of $row] | [dict get $entry limit] | [cell [figure_text $entry]] | [dict get $entry where] | [dict get $entry verdict] | [note_text $spec $row] |"
    }
    lappend out ""

    lappend out "## Every row" ""
    lappend out "The point is the crossing's name as signoff printed it, with any supply or temperature that the row's own `at` sets." ""
    lappend out "| Crossing | Testbench | Row | Point | Figure | Limit | Verdict | Netlist | Note |"
    lappend out "|---|---|---|---|---|---|---|---|---|"
    foreach item $all {
        lassign $item crossing bench entry
        set row [dict get $entry row]
        set point [lrange [split [dict get $entry where]] 1 end]
        lappend out "| $crossing | $bench | $row | [join $point { }] | [cell [figure_text $entry]] | [dict get $entry limit] | [dict get $entry verdict] | [dict get $entry netlist] | [note_text $spec $row] |"
    }
    return "[join $out \n]\n"
}

# running

# other work in the checkout can rebuild a netlist or edit a bench while the
# runs go on, which would mix two designs in one table
proc inputs {} {
    set stamps [dict create]
    foreach pattern {build/sim/*.spice build/xschem/*.spice build/seq/*.spice
            benches/* spice/* models/* signoff/*.toml} {
        foreach path [lsort [glob -nocomplain $pattern]] {
            dict set stamps $path [list [file mtime $path] [file size $path]]
        }
    }
    return $stamps
}

proc changed {before after} {
    set paths {}
    foreach path [lsort -unique [concat [dict keys $before] [dict keys $after]]] {
        if {![dict exists $before $path] || ![dict exists $after $path]
                || [dict get $before $path] ne [dict get $after $path]} {
            lappend paths $path
        }
    }
    return $paths
}

proc start_next {} {
    while {$::running < $::jobs_at_once && [llength $::queue] > 0} {
        set ::queue [lassign $::queue job]
        lassign $job crossing bench
        set folder [file join build crossings runs $crossing]
        file mkdir $folder
        set command [list signoff sim build/crossings/crossings.toml $bench \
            --corner $crossing --out [file join $folder $bench] --samples 0 -j 1]
        set channel [open "|$command 2>@1" r]
        fconfigure $channel -blocking 0
        set ::output($crossing,$bench) {}
        fileevent $channel readable [list collect $channel $crossing $bench]
        incr ::running
    }
    if {$::running == 0} {
        set ::done 1
    }
}

proc collect {channel crossing bench} {
    append ::output($crossing,$bench) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set code 0
    if {[catch {close $channel} message options]} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] eq "CHILDSTATUS"} {
            set code [lindex $status 2]
        } else {
            set code 1
            append ::output($crossing,$bench) "\n$message"
        }
    }
    set text $::output($crossing,$bench)
    set handle [open [file join build crossings runs $crossing $bench.log] w]
    puts -nonewline $handle $text
    close $handle

    set expected {}
    dict for {row fields} $::spec {
        if {[dict get $fields bench] eq $bench && [dict get $fields samples] == 0} {
            lappend expected $row
        }
    }
    lassign [read_run $text $code $bench $crossing $expected] entries failures
    set ::result($crossing,$bench) [list $crossing $bench $entries $failures]
    set missed 0
    foreach entry $entries {
        if {[dict get $entry verdict] ne "met"} {
            incr missed
        }
    }
    puts "$crossing $bench: [llength $entries] rows, $missed not met, [llength $failures] failures"
    incr ::running -1
    start_next
}

if {[info script] eq $::argv0} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    cd $root
    set started [clock seconds]

    file delete -force build/crossings
    file mkdir build/crossings/runs
    set configured [config_corners [read_config signoff/bias.toml]]
    set handle [open build/crossings/crossings.toml w]
    puts -nonewline $handle [crossings_toml $crossings $configured]
    close $handle
    exec signoff validate build/crossings/crossings.toml
    set spec [spec_rows [read_config build/crossings/crossings.toml]]

    set before [inputs]
    set order {}
    foreach crossing $crossings {
        set name [lindex $crossing 0]
        foreach bench $benches {
            lappend order [list $name $bench]
        }
        if {$name in $top_crossings} {
            lappend order [list $name top]
        }
    }

    # top first, being the longest
    set queue [concat [lsearch -all -inline -index 1 $order top] \
        [lsearch -all -inline -not -index 1 $order top]]
    set running 0
    set done 0
    start_next
    vwait done

    set results {}
    set failed 0
    foreach job $order {
        set outcome $result([join $job ,])
        lappend results $outcome
        if {[llength [lindex $outcome 3]] > 0} {
            incr failed
        }
    }
    set moved [changed $before [inputs]]
    set handle [open doc/crossings.md w]
    puts -nonewline $handle [report $crossings $results $spec $benches $top_crossings \
        [lmap corner $configured {lindex $corner 0}] $moved]
    close $handle
    puts "doc/crossings.md: [llength $results] runs, $failed failed, [expr {[clock seconds] - $started}] s"
    if {[llength $moved] > 0} {
        puts "changed during the runs: [join $moved {, }]"
    }
    exit [expr {$failed > 0 || [llength $moved] > 0}]
}
