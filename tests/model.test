package require tcltest 2
namespace import ::tcltest::*
package require fileutil

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root scripts model_fit.tcl]

proc near {value expected tolerance} {
    expr {abs($value / $expected - 1.0) < $tolerance}
}

# typical parameters of the kind that the bench fits
set known [dict create tnom 27.0 is0 5.7e-18 n 1.015 xti 5.67 eg 1.108 \
    r1 512.7e3 r1_tc1 -2.47e-3 r1_tc2 2.70e-6 r2 683.7e3 r2_tc1 -2.47e-3 r2_tc2 2.70e-6 m 0.9908 m_tc1 1.1e-4 m_tc2 4.0e-7]

# VBE of the model's diode law, as the diode bench would print it
proc synthetic_vbe {params temp current} {
    global model_kelvin
    dict with params {}
    set t [expr {$temp + $model_kelvin}]
    set t0 [expr {$tnom + $model_kelvin}]
    set vt [model_vt $temp]
    set is_t [expr {$is0 * pow($t / $t0, $xti / $n) * exp($eg / ($n * $vt) * ($t / $t0 - 1.0))}]
    return [expr {$n * $vt * log($current / $is_t)}]
}

proc diode_points {params} {
    set points {}
    foreach temp {-45 27 90} {
        foreach current {12.5e-9 100e-9} {
            lappend points [list $temp $current [synthetic_vbe $params $temp $current]]
        }
    }
    return $points
}

# the diode fit

test diode-known "the diode fit gives back the n, Is0, xti and eg that made its VBE values" -body {
    set fit [model_fit_diode [diode_points $known] 27.0]
    list [near [dict get $fit n] 1.015 1e-6] [near [dict get $fit is0] 5.7e-18 1e-4] \
        [near [dict get $fit xti] 5.67 1e-5] [near [dict get $fit eg] 1.108 1e-6]
} -result {1 1 1 1}

test diode-factor "an Is0 twice as large and a negative xti are told apart" -body {
    set other [dict replace $known is0 11.4e-18 xti -5.67]
    set fit [model_fit_diode [diode_points $other] 27.0]
    list [near [dict get $fit is0] 11.4e-18 1e-4] [near [dict get $fit xti] -5.67 1e-5] \
        [near [dict get $fit n] 1.015 1e-6]
} -result {1 1 1}

test diode-two-temperatures "two temperatures cannot fix xti and eg apart" -body {
    model_fit_diode [lrange [diode_points $known] 0 3] 27.0
} -returnCodes error -match glob -result "the diode fit needs three temperatures*"

test diode-one-current "one current cannot fix n" -body {
    set points {}
    foreach point [diode_points $known] {
        if {[lindex $point 1] == 100e-9} {
            lappend points $point
        }
    }
    model_fit_diode $points 27.0
} -returnCodes error -match glob -result "*two currents*"

# the resistors' and any quadratic temperature fit

test tc-known "R0, tc1 and tc2 from three known points" -body {
    set points {}
    foreach temp {-45 27 90} {
        set dt [expr {$temp - 27.0}]
        lappend points [list $temp [expr {611e3 * (1.0 - 2.62e-3 * $dt + 2.70e-6 * $dt * $dt)}]]
    }
    lassign [model_fit_tc $points 27.0] r0 tc1 tc2
    list [near $r0 611e3 1e-9] [near $tc1 -2.62e-3 1e-7] [near $tc2 2.70e-6 1e-5]
} -result {1 1 1}

test tc-reference "tc1 and tc2 about another reference temperature" -body {
    # 1000 (1 + 1e-3 (T - 25)): about 27 C, R0 = 1002 and tc1 = 1e-3 / 1.002
    lassign [model_fit_tc {{-40 935.0} {25 1000.0} {85 1060.0}} 27.0] r0 tc1 tc2
    list [near $r0 1002.0 1e-9] [near $tc1 [expr {1e-3 / 1.002}] 1e-9] [expr {abs($tc2) < 1e-15}]
} -result {1 1 1}

test tc-two-points "two temperatures cannot fix tc2" -body {
    model_fit_tc {{-45 611e3} {90 430e3}} 27.0
} -returnCodes error -match glob -result "*needs three temperatures*"

test lsq-known "least squares gives back an exact solution of three equations in two unknowns" -body {
    lmap value [model_lsq {{1 1e-6} {2 3e-6} {-1 5e-6}} {1.25 3.0 1.75}] {format %.6g $value}
} -result {0.75 500000}

test lsq-fit "a line through four points that do not lie on one, in either order of the points" -body {
    list [lmap value [model_lsq {{1 0} {1 1} {1 2} {1 3}} {1.0 3.0 4.0 7.0}] {format %.4g $value}] \
         [lmap value [model_lsq {{1 3} {1 2} {1 1} {1 0}} {7.0 4.0 3.0 1.0}] {format %.4g $value}]
} -result {{0.9 1.9} {0.9 1.9}}

test lsq-dependent "two columns in a fixed ratio leave the unknowns open" -body {
    model_lsq {{1 2} {2 4} {3 6}} {1 2 3}
} -returnCodes error -result "the equations do not fix every unknown"

test lsq-short "fewer equations than unknowns" -body {
    model_lsq {{1 2 3}} {1}
} -returnCodes error -result "1 equations for 3 unknowns"

# the model's equations in Tcl

test equations "the branch current is VT ln 8 n / R1 plus VBE / R2, times m" -body {
    set point [model_point $known 27.0]
    set vt [model_vt 27.0]
    set i_d [expr {1.015 * $vt * log(8.0) / 512.7e3}]
    list [near [dict get $point i_d] $i_d 1e-12] \
        [near [dict get $point i_core] [expr {$i_d + [dict get $point vbe] / 683.7e3}] 1e-12] \
        [near [dict get $point i_out] [expr {0.9908 * [dict get $point i_core]}] 1e-12] \
        [near [dict get $point vbe] [expr {[synthetic_vbe $known 27.0 $i_d]}] 1e-9]
} -result {1 1 1 1}

test equations-ratio "the mirror ratio moves with temperature as m (1 + m_tc1 dT + m_tc2 dT^2)" -body {
    set point [model_point $known 90.0]
    set ratio [expr {0.9908 * (1.0 + 1.1e-4 * 63.0 + 4.0e-7 * 63.0 * 63.0)}]
    list [near [dict get $point i_out] [expr {$ratio * [dict get $point i_core]}] 1e-12] \
        [expr {[dict get $point i_out] > 1.008 * 0.9908 * [dict get $point i_core]}]
} -result {1 1}

# the comparison

test compare-above "the model above the outputs: share of each output's own 27 C value" -body {
    # output 1 is 1.0 at 27 C and 0.95 at 85 C, where the model gives 0.97
    lassign [model_compare {27 1.0 85 0.97} {27 {1.01 1.0} 85 {0.96 0.95}}] err temp output
    list [format %.6f $err] $temp $output
} -result {2.000000 85 1}

test compare-below "the model below the outputs, the other order" -body {
    # at -40 C the model is 0.03 under output 0, whose 27 C value is 1.2
    lassign [model_compare {27 1.2 -40 0.99} {27 {1.2 1.2} -40 {1.02 1.0}}] err temp output
    list [format %.6f $err] $temp $output
} -result {2.500000 -40 0}

test compare-reference "the reference is the transistors' 27 C value, not the model's" -body {
    lassign [model_compare {27 2.0 85 2.0} {27 {1.0} 85 {1.5}}] err
    format %.6f $err
} -result 100.000000

test compare-missing "a temperature that one side lacks is an error" -body {
    model_compare {27 1.0 85 0.97} {27 {1.0} 85 {0.96} -40 {0.98}}
} -returnCodes error -result "no value for model at -40 C"

test compare-no-reference "no 27 C point is an error" -body {
    model_compare {85 0.97} {85 {0.96}}
} -returnCodes error -match glob -result "no output at 27 C*"

test compare-garbled "a value that is no number is an error" -body {
    model_compare {27 1.0 85 nan} {27 {1.0} 85 {0.96}}
} -returnCodes error -result {model at 85 C: "nan" is not a number}

# reading the logs

test read-circuit "a circuit log's points, with the first value after each point's tag" -body {
    set points [model_read [fileutil::cat [file join $cases model_circuit_ok.log]] circuit {i0 i1 i2 i3 vab}]
    lmap point $points {list [lindex $point 0] [dict get [lindex $point 1] i0] [dict get [lindex $point 1] i3]}
} -result {{{27 1} 1.004075e-6 1.004078e-6} {{-40 1} 9.910344e-7 9.910347e-7}}

test read-missing "a point without one of its values is an error" -body {
    model_read [fileutil::cat [file join $cases model_circuit_missing.log]] circuit {i0 i1 i2 i3}
} -returnCodes error -result "circuit -40 1: no value of i2 in the log"

test read-garbled "a value that is no number is an error" -body {
    model_read [fileutil::cat [file join $cases model_diode_garbled.log]] diode {v(e)}
} -returnCodes error -result {diode -45 100e-9 v(e): "nan" is not a number}

test read-none "a log with no point at all is an error" -body {
    model_read [fileutil::cat [file join $cases model_diode_none.log]] diode {v(e)}
} -returnCodes error -result "no diode point in the log"

test number-forms "plain and exponent numbers are read, hex and inf are not" -body {
    list [model_number 1.5e-7 x] [model_number -.25 x] [catch {model_number 0x10 x}] \
        [catch {model_number inf x}] [catch {model_number 1.2.3 x}]
} -result {1.5e-7 -0.25 1 1 1}

# the compiled model against its equations

test compiled "the model compiled by openvaf gives its equations' current in ngspice at 60 C" -body {
    global root known
    set work [file join $root build tests model]
    file mkdir $work
    exec openvaf [file join $root models eb_bias.va] -o [file join $work eb_bias.osdi] 2>@1
    fileutil::writeFile [file join $work .spiceinit] [model_spiceinit [file join $work eb_bias.osdi]]
    fileutil::writeFile [file join $work run.sp] "* eb_bias at one temperature
[model_card ebm $known]
nbias out 0 ebm
vl out 0 0.5
.control
option temp = 60
op
let iout = i(vl)
echo \"model 60\"
print iout
.endc
.end
"
    set log [exec sh -c {cd "$1" && ngspice -b run.sp 2>&1} sh $work]
    set point [lindex [model_read $log model {iout}] 0]
    set iout [dict get [lindex $point 1] iout]
    list [near $iout [model_current $known 60.0] 1e-6] [expr {$iout > 0}]
} -result {1 1}

test compiled-ratio "the card cannot set the area ratio: N on the card is the emission coefficient" -body {
    # ngspice's names are case-blind, so N=1.015 is n; ln 8 stays in the equations
    global root known
    set work [file join $root build tests model]
    set card [string map {" n=" " N="} [model_card ebm $known]]
    fileutil::writeFile [file join $work ratio.sp] "* eb_bias, N on the card
$card
nbias out 0 ebm
vl out 0 0.5
.control
option temp = 27
op
let iout = i(vl)
echo \"model 27\"
print iout
.endc
.end
"
    set log [exec sh -c {cd "$1" && ngspice -b ratio.sp 2>&1} sh $work]
    set iout [dict get [lindex [model_read $log model {iout}] 0 1] iout]
    near $iout [model_current $known 27.0] 1e-6
} -result 1

# the bench itself, in a copy of the project with no compiled model

test bench-no-osdi "the bench stops with a clear message where build/model/eb_bias.osdi is missing" -body {
    global root
    set copy [file join $root build tests model_copy]
    file delete -force $copy
    file mkdir [file join $copy scripts]
    foreach script {model.tcl model_fit.tcl} {
        file copy [file join $root scripts $script] [file join $copy scripts $script]
    }
    set code [catch {exec env SIGNOFF_CORNER=tt SIGNOFF_DIR=[file join $copy run] SIGNOFF_HEADER=/none \
        SIGNOFF_NETLIST=/none tclsh [file join $copy scripts model.tcl] 2>@1} output]
    list $code [string match "*build/model/eb_bias.osdi is missing*" $output] [string match "*err_pct*" $output]
} -result {1 1 0}

cleanupTests
