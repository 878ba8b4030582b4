# make records: the model's fine sweep at every corner and mismatch populations of the
# transistors, into doc/records.md with their failures
package require fileutil

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts model_fit.tcl]

set config signoff/bias.toml
set work build/records
set record doc/records.md
set jobs [expr {[info exists env(RECORDS_JOBS)] ? $env(RECORDS_JOBS) : 3}]

# bench, corner, samples, the figure whose worst sample is named, whether its worst is the
# greatest, and the bench's parameter where it has one
set populations {
    {tempco tt 300 drift_pct greatest}
    {tempco ss_cold 300 drift_pct greatest}
    {tempco ff_hot 300 drift_pct greatest}
    {tempco fs_hot 100 drift_pct greatest}
    {mc ss_cold 300 iout_min_ua least}
    {okthr tt 30 rise_pct least}
    {okthr ss_cold 30 rise_pct least}
    {okthr ff_hot 30 rise_pct least}
    {okthr ff_cold_rhigh 30 rise_pct least}
    {okthr fs_hot 30 rise_pct least}
    {ramp ff_cold_rhigh 200 overshoot_pct greatest ramp_us=1000}
}

# corner names of a configuration and of the files that it includes, in their order
proc corner_names {path} {
    set text [fileutil::cat $path]
    set names {}
    foreach include [regexp -all -inline -line {^include\s*=\s*"[^"]*"} $text] {
        regexp {"([^"]*)"} $include -> file
        lappend names {*}[corner_names $file]
    }
    foreach {all body} [regexp -all -inline {\[\[corner\]\][ \t]*\n((?:[^\[\n][^\n]*\n|\n)*)} $text] {
        if {[regexp -line {^name\s*=\s*"([^"]+)"} $body -> name]} {
            lappend names $name
        }
    }
    return $names
}

# signoff sim, its printed lines and exit code
proc signoff_sim {args} {
    set code [catch {exec signoff sim {*}$args 2>@1} output]
    return [list $code $output]
}

proc sigma {values mean} {
    if {[llength $values] < 2} {
        return 0.0
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($sum / ([llength $values] - 1))}]
}

# pairs of sample and value: the worst pair, and the mean and sigma of the values
proc population_summary {pairs direction} {
    if {[llength $pairs] == 0} {
        error "no samples"
    }
    if {$direction ni {greatest least}} {
        error "unknown direction $direction"
    }
    set values {}
    set worst {}
    foreach pair $pairs {
        lassign $pair sample value
        set value [model_number $value "sample $sample"]
        lappend values $value
        if {$worst eq "" ||
                ($direction eq "greatest" && $value > [lindex $worst 1]) ||
                ($direction eq "least" && $value < [lindex $worst 1])} {
            set worst $pair
        }
    }
    set total 0.0
    foreach value $values {
        set total [expr {$total + $value}]
    }
    set mean [expr {$total / [llength $values]}]
    return [list {*}$worst $mean [sigma $values $mean]]
}

if {[info script] ne $::argv0} {
    return
}
cd $root

set started [clock seconds]
set lines {}
lappend lines "# Records" "" \
    "Written by \`make records\` (tclsh scripts/records.tcl), outside CI, on [clock format $started -format {%Y-%m-%d %H:%M}]. Every failure of the run is written here too." ""

# a. the model's fine sweep

file mkdir $work
lappend lines "## The model, -40 to 85 C in 1 C steps" "" \
    "Each corner's parameters are those that the bench model fitted from its block simulations at that corner (\`signoff sim $config model --corner CORNER\`); the compiled model build/model/eb_bias.osdi sources its current into 0.5 V. Drift is the largest move from the 27 C value. err_pct is the bench's own comparison with the transistors at 27 points." "" \
    "| Corner | I at 27 C | Drift | Least current at | Greatest current at | Bench err_pct |" \
    "|---|---|---|---|---|---|"
set sweep_notes {}
foreach corner [corner_names $config] {
    set out [file join $work model_$corner]
    lassign [signoff_sim $config model --corner $corner --out $out] code output
    set params_file [file join $out spec model $corner model_params.spice]
    set err_pct "none"
    regexp {err_pct=([^,\s]+)} $output -> err_pct
    if {![file exists $params_file]} {
        lappend lines "| $corner | failed | | | | $err_pct |"
        lappend sweep_notes "- $corner: the bench model left no fit (exit $code): [lindex [split [string trim $output] \n] end]"
        continue
    }
    if {$code} {
        set missed [lsearch -all -inline -glob [split $output \n] "row *"]
        lappend sweep_notes "- $corner: signoff sim exited $code: [join $missed {; }]"
    }
    set folder [file join $work sweep_$corner]
    file mkdir $folder
    file copy -force $params_file [file join $folder model_params.spice]
    file copy -force benches/model_sweep.sp [file join $folder run.sp]
    fileutil::writeFile [file join $folder .spiceinit] [model_spiceinit [file join $root build model eb_bias.osdi]]
    if {[catch {exec sh -c {cd "$1" && ngspice -b run.sp > run.log 2>&1} sh $folder} message]} {
        lappend lines "| $corner | failed | | | | $err_pct |"
        lappend sweep_notes "- $corner: ngspice failed on the sweep: $message"
        continue
    }
    if {[catch {
        set currents {}
        foreach point [model_read [fileutil::cat [file join $folder run.log]] sweep {iout}] {
            dict set currents [model_key [lindex $point 0]] [dict get [lindex $point 1] iout]
        }
        if {[dict size $currents] != 126} {
            error "[dict size $currents] of 126 points"
        }
        set ref [dict get $currents 27]
        set drift 0.0
        set least {}
        set most {}
        dict for {temp value} $currents {
            set drift [expr {max($drift, 100.0 * abs($value / $ref - 1.0))}]
            if {$least eq "" || $value < [dict get $currents $least]} {
                set least $temp
            }
            if {$most eq "" || $value > [dict get $currents $most]} {
                set most $temp
            }
        }
        lappend lines [format "| %s | %.4f uA | %.3f%% | %s C (%.4f uA) | %s C (%.4f uA) | %s%% |" \
            $corner [expr {$ref * 1e6}] $drift $least [expr {[dict get $currents $least] * 1e6}] \
            $most [expr {[dict get $currents $most] * 1e6}] $err_pct]
    } message]} {
        lappend lines "| $corner | failed | | | | $err_pct |"
        lappend sweep_notes "- $corner: the sweep's log: $message"
    }
}
lappend lines "" {*}$sweep_notes
if {$sweep_notes ne ""} {
    lappend lines ""
}

# b. mismatch populations

lappend lines "## Mismatch populations of the transistors" "" \
    "The model has no mismatch, so the mismatch populations are run on the transistors, with every analog block extracted as signoff/bias.toml lists it and signoff's fixed seeds. Each figure that the bench prints is summarised over the samples that printed it; a sample fails where its run printed none of the bench's figures or signoff's run log of it holds an error." ""
foreach population $populations {
    lassign $population bench corner samples main direction at
    set out [file join $work ${bench}_$corner]
    set options [list --corner $corner --samples $samples -j $jobs --out $out]
    set pattern ${corner}_sample_*
    if {$at ne ""} {
        lappend options --at $at
        set pattern ${corner}_*_sample_*
    }
    set command "signoff sim $config $bench $options"
    set begun [clock seconds]
    lassign [signoff_sim $config $bench {*}$options] code output
    set minutes [expr {([clock seconds] - $begun) / 60.0}]
    lappend lines "### $bench at $corner" "" "\`$command\`: exit $code, [format %.1f $minutes] min." ""
    set values {}
    set mains {}
    set where {}
    set failed {}
    set runs [lsort -dictionary [glob -nocomplain -directory [file join $out spec $bench] -type d $pattern]]
    foreach run $runs {
        set log [file join $run run.log]
        set found 0
        if {[file exists $log]} {
            foreach {all name value} [regexp -all -inline -line {^(\w+) = (\S+)$} [fileutil::cat $log]] {
                if {[catch {model_number $value $name} number]} {
                    continue
                }
                dict lappend values $name $number
                if {$name eq $main} {
                    regexp {_sample_(\d+)$} $run -> sample
                    lappend mains [list $sample $number]
                    dict set where $sample $run
                }
                incr found
            }
        }
        if {$found == 0} {
            lappend failed [file tail $run]
        }
    }
    lappend lines "[llength $runs] sample runs, [llength $failed] failed[expr {$failed eq {} ? {} : ": [join $failed {, }]"}]." ""
    if {[catch {population_summary $mains $direction} summary]} {
        lappend lines "$main: $summary." ""
    } else {
        lassign $summary sample worst mean spread
        lappend lines [format "%s: worst %.4g in sample %s (%s), mean %.4g, sigma %.4g over %d samples." \
            $main $worst $sample [dict get $where $sample] $mean $spread [llength $mains]] ""
    }
    lappend lines "| Figure | Samples | Least | Greatest | Mean | Sigma |" "|---|---|---|---|---|---|"
    dict for {name list} $values {
        set sum 0.0
        foreach value $list {
            set sum [expr {$sum + $value}]
        }
        set mean [expr {$sum / [llength $list]}]
        lappend lines [format "| %s | %d | %.5g | %.5g | %.5g | %.4g |" $name [llength $list] \
            [tcl::mathfunc::min {*}$list] [tcl::mathfunc::max {*}$list] $mean [sigma $list $mean]]
    }
    lappend lines "" "signoff's rows for this run:" "" "```"
    foreach line [split $output \n] {
        if {[string match "row *" $line] || [string match "$bench $corner*" $line]} {
            lappend lines $line
        }
    }
    lappend lines "```" ""
}

lappend lines "## Cause of the drift tail" "" \
    "The drift of a mismatch sample is worst at -40 C, and its tail is set by the split between the two sides of the core pair. At ss, -40 C the 1x diode carries about 60 nA of a branch of 0.86 uA, so a split of 1% of the branch moves the diode current by about 14% and the PTAT part with it. The two worst samples of \`signoff sim signoff/bias.toml tempco --corner ss_cold --samples 300\` on the core of single 12.5/20 fingers (samples 101 and 33, 4.30% and 2.99%) were measured and rerun on the nominal circuit with one error at a time. Their core pairs were split by 1.16% and 1.39%, which alone gave 2.84% and 3.12% against 2.08% nominal. The OTA offset of sample 101 (2.85 mV) alone gave 1.87%, its R2a to R2b error (0.38%) 2.12%, and the pnp mismatch of the kit is under 0.1 mV. The offset compounds the split, so that all three together gave 4.12%. Each finger of the core pair is now a stack of two 25/20 devices, four times the area at the same W/L, which halves the split (doc/failures.md has the runs)." ""
lappend lines "Whole run: [format %.1f [expr {([clock seconds] - $started) / 60.0}]] min."
fileutil::writeFile $record "[join $lines \n]\n"
puts "wrote $record"
