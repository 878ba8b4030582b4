# tclsh scripts/plots.tcl MC_FOLDER: the datasheet's curves from signoff sim runs into build/plots,
# and the mismatch spread from the samples of an mc run (its spec/mc folder)
package require fileutil

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root scripts plotdata.tcl]
source [file join $root scripts model_fit.tcl]

set work [file join $root build plots]
set corners {tt ss_cold ff_hot ff_cold_rhigh}
if {$argc != 1} {
    error "usage: tclsh scripts/plots.tcl MC_FOLDER"
}
set mc_folder [lindex $argv 0]
file mkdir $work

proc sim {config benches out args} {
    exec signoff sim $config {*}$benches --corner [join $::corners ,] -j 4 --out $out {*}$args >@ stdout 2>@ stderr
}

proc plot {script args} {
    set settings {}
    foreach {name value} $args {
        if {[string is double -strict $value]} {
            lappend settings "$name=$value"
        } else {
            lappend settings "$name='$value'"
        }
    }
    exec gnuplot -e [join $settings {; }] [file join $::root plots $script] 2>@ stderr
}

# output against temperature: the sign-off bench tempco, and the model's sweep in 1 C
# steps with each corner's fitted card, which make records ran
sim signoff/bias.toml tempco [file join $work tempco] --samples 0
set files {}
set curves {}
foreach corner $corners {
    set log [file join $work tempco spec tempco $corner run.log]
    set data [file join $work temperature_$corner.dat]
    write_points $data [sort_points [log_points [fileutil::cat $log] C]]
    lappend files $data

    set sweep [file join $root build records sweep_$corner run.log]
    set rows {}
    foreach point [model_read [fileutil::cat $sweep] sweep {iout}] {
        lappend rows "[lindex $point 0] [expr {[dict get [lindex $point 1] iout] * 1e6}]"
    }
    set data [file join $work model_$corner.dat]
    fileutil::writeFile $data [join $rows \n]\n
    lappend curves $data
}
plot temperature.gp files [join $files] curves [join $curves] out doc/plot_temperature.png

# start-up on the 10 us ramp, output against a slow supply ramp and against its own voltage
sim plots/plots.toml startup_wave [file join $work startup]
sim plots/plots.toml supply_sweep [file join $work supply] --at vdd=1.98
sim plots/plots.toml compliance [file join $work compliance]
foreach {bench name} {startup_wave startup supply_sweep supply compliance compliance} {
    set files {}
    foreach corner $corners {
        set folder [lindex [glob -nocomplain -directory [file join $work $name spec $bench] -type d $corner*] 0]
        set data [file join $folder $name.dat]
        if {![file exists $data]} {
            error "no $name.dat for $corner"
        }
        lappend files $data
    }
    plot $name.gp files [join $files] out doc/plot_$name.png
}

# mismatch spread: one figure of every sample of mc
set values [sample_values $mc_folder pair_pct]
set data [file join $work mismatch.dat]
fileutil::writeFile $data [join $values \n]\n
plot mismatch.gp data $data samples [llength $values] out doc/plot_mismatch.png
