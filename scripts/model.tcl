# the bench model: block simulations, the fit of models/eb_bias.va, the model and the
# transistors over temperature at signoff's corner, and err_pct; the fit is left in
# SIGNOFF_DIR for scripts/records.tcl
package require fileutil

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts model_fit.tcl]

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

foreach name {SIGNOFF_CORNER SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set: signoff runs this bench (signoff sim signoff/bias.toml model)"
    }
}
set corner $::env(SIGNOFF_CORNER)
set dir [file normalize $::env(SIGNOFF_DIR)]
set osdi [file join $root build model eb_bias.osdi]
if {![file exists $osdi]} {
    fail "build/model/eb_bias.osdi is missing: `make build/model/eb_bias.osdi` compiles models/eb_bias.va with openvaf"
}
if {[info exists ::env(PDK_ROOT)]} {
    set pdk $::env(PDK_ROOT)
} else {
    set pdk /opt/pdk
}
set hd_spice [file join $pdk sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]

# the model's reference temperature, and the block simulations' temperatures (in the decks)
set tnom 27.0
set block_temps {-45 27 90}

# a committed deck in its own folder under SIGNOFF_DIR: its title line, the includes, then the
# rest of the deck, with its includes of the project's files (relative to benches/) made
# absolute; an include that is no project file is one that the script writes into the folder
proc model_deck {name deck includes {osdi {}}} {
    global root dir
    set folder [file join $dir $name]
    file mkdir $folder
    set source [file join $root benches $deck]
    set lines [split [fileutil::cat $source] \n]
    set out [list [lindex $lines 0]]
    foreach include $includes {
        lappend out ".include \"$include\""
    }
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?\s*$} $line -> path]
                && [file pathtype $path] eq "relative"
                && [file exists [file join $root benches $path]]} {
            set line ".include \"[file normalize [file join $root benches $path]]\""
        }
        lappend out $line
    }
    fileutil::writeFile [file join $folder run.sp] "[join $out \n]\n"
    fileutil::writeFile [file join $folder .spiceinit] [model_spiceinit $osdi]
    return $folder
}

# ngspice -b in the deck's folder; its log, or a failure with the log's tail
proc model_run {folder} {
    set log [file join $folder run.log]
    set code [catch {exec sh -c {cd "$1" && ngspice -b run.sp > run.log 2>&1} sh $folder} message]
    set text ""
    if {[file exists $log]} {
        set text [fileutil::cat $log]
    }
    if {$code} {
        set tail [join [lrange [split $text \n] end-15 end] \n]
        fail "ngspice failed in $folder: $message\n$tail"
    }
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\b} $line]} {
            fail "ngspice reported an error in $folder: $line"
        }
    }
    return $text
}

proc model_points {folder tag names} {
    if {[catch {model_read [model_run $folder] $tag $names} points]} {
        fail "$folder/run.log: $points"
    }
    return $points
}

# a. block simulations and the fit

set header [file normalize $::env(SIGNOFF_HEADER)]
set netlist [file normalize $::env(SIGNOFF_NETLIST)]

set diode {}
foreach point [model_points [model_deck diode model_diode.sp [list $header]] diode {v(e)}] {
    lassign $point words values
    lassign $words temp current
    lappend diode [list [model_number $temp "diode temperature"] \
        [model_number $current "diode current"] [dict get $values v(e)]]
}
if {[llength $diode] != 6} {
    fail "the diode bench gave [llength $diode] of 6 points"
}

set res1 {}
set res2 {}
foreach point [model_points [model_deck res model_res.sp [list $header]] res {r1 r2}] {
    lassign $point temp values
    lappend res1 [list [model_number $temp "resistor temperature"] [dict get $values r1]]
    lappend res2 [list [model_number $temp "resistor temperature"] [dict get $values r2]]
}
if {[llength $res1] != 3} {
    fail "the resistor bench gave [llength $res1] of 3 points"
}

if {[catch {
    set params [dict merge [dict create tnom $tnom] [model_fit_diode $diode $tnom]]
    lassign [model_fit_tc $res1 $tnom] r1 r1_tc1 r1_tc2
    lassign [model_fit_tc $res2 $tnom] r2 r2_tc1 r2_tc2
    dict set params r1 $r1
    dict set params r1_tc1 $r1_tc1
    dict set params r1_tc2 $r1_tc2
    dict set params r2 $r2
    dict set params r2_tc1 $r2_tc1
    dict set params r2_tc2 $r2_tc2
    dict set params m 1.0
    dict set params m_tc1 0.0
    dict set params m_tc2 0.0
} message]} {
    fail "fit of the diode and resistors: $message"
}

# the mirror at each block temperature: the copy of MP1 at the fitted core's VA and branch
# current, against eb_mirror's outputs
set mirror {}
set index 0
foreach temp $block_temps {
    incr index
    set core [model_point $params $temp]
    set folder [model_deck mirror_$index model_mirror.sp [list $header $netlist]]
    fileutil::writeFile [file join $folder model_mirror_point.spice] [format \
        ".param va = %.10g ib = %.10g\n.csparam tpoint = %s\n.csparam ib = %.10g\n" \
        [dict get $core vbe] [dict get $core i_core] $temp [dict get $core i_core]]
    set points [model_points $folder mirror {icore iout0 iout1 iout2 iout3}]
    if {[llength $points] != 1} {
        fail "the mirror bench at $temp C gave [llength $points] points"
    }
    set values [lindex $points 0 1]
    set icore [dict get $values icore]
    if {$icore <= 0} {
        fail "the copy of MP1 carries $icore A at $temp C"
    }
    set sum 0.0
    foreach k {0 1 2 3} {
        set sum [expr {$sum + [dict get $values iout$k]}]
    }
    lappend mirror [list $temp [expr {$sum / 4.0 / $icore}]]
}
# the ratio and its move over temperature, quadratic through the three block temperatures
if {[catch {model_fit_tc $mirror $tnom} fit]} {
    fail "fit of the mirror ratio: $fit"
}
lassign $fit m m_tc1 m_tc2
set m_move 0.0
foreach point $mirror {
    set m_move [expr {max($m_move, 100.0 * abs([lindex $point 1] / $m - 1.0))}]
}
dict set params m $m
dict set params m_tc1 $m_tc1
dict set params m_tc2 $m_tc2

set card [model_card ebm $params]
fileutil::writeFile [file join $dir model_params.spice] "* eb_bias fitted at corner $corner by scripts/model.tcl\n$card\n"
set handle [open [file join $dir model_fit.dict] w]
puts $handle "corner $corner"
foreach name $model_names {
    puts $handle [format "%s %.10g" $name [dict get $params $name]]
}
close $handle

# b. the compiled model

set folder [model_deck va model_va.sp {} $osdi]
fileutil::writeFile [file join $folder model_params.spice] "$card\n"
set model {}
foreach point [model_points $folder model {iout}] {
    lassign $point temp values
    dict set model [model_key $temp] [dict get $values iout]
}

# c. the transistors

set folder [model_deck circuit model_circuit.sp [list $header $netlist $hd_spice]]
set circuit {}
set off {}
set offset 0.0
foreach point [model_points $folder circuit {i0 i1 i2 i3 vab}] {
    lassign $point words values
    set offset [expr {max($offset, 1000.0 * abs([dict get $values vab]))}]
    lassign $words temp ok
    if {$ok ne "1"} {
        lappend off $temp
    }
    dict set circuit [model_key $temp] [lmap k {0 1 2 3} {dict get $values i$k}]
}
if {$off ne ""} {
    fail "the core is not at its operating point at [join $off {, }] C"
}

# d. the comparison

if {[catch {model_compare $model $circuit 27} worst]} {
    fail "comparison: $worst"
}
lassign $worst err_pct err_temp err_output
puts [format "err_pct = %.4f" $err_pct]
puts "err_temp = $err_temp"
puts "err_output = $err_output"
puts [format "m_move_pct = %.4f" $m_move]
puts [format "ota_offset_mv = %.4f" $offset]
foreach name [lrange $model_names 1 end] {
    puts [format "%s = %.6g" $name [dict get $params $name]]
}
