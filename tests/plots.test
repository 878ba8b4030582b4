package require tcltest 2
namespace import ::tcltest::*
package require fileutil

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts model_fit.tcl]
source [file join $root scripts plotdata.tcl]
set cases [file join $root tests cases]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]

set log {point 27 C: 1.00407E-06 1.00407E-06 1.00407E-06 1.00407E-06 A
point -40 C: 9.91034E-07 9.9E-07 9.8E-07 9.7E-07 A
point 85 C: 9.9006E-07 9.9006E-07 9.9006E-07 9.9006E-07 A}

test points-read "each point with its four currents" -body {
    lindex [log_points $log C] 1
} -result {-40 9.91034E-07 9.9E-07 9.8E-07 9.7E-07}

test points-unit "a supply log is not read as a temperature log" -body {
    log_points "point 1.6 V: 1e-6 1e-6 1e-6 1e-6 A" C
} -returnCodes error -match glob -result {garbled point*}

test points-off "a point off its operating point is an error" -body {
    log_points "$log\npoint at 50 C: core not at its operating point" C
} -returnCodes error -match glob -result {off its operating point*}

test points-garbled "a point with three currents is an error" -body {
    log_points "point 50 C: 1e-6 1e-6 1e-6 A" C
} -returnCodes error -match glob -result {garbled point*}

test points-nan "a point with a nan or inf is an error" -body {
    log_points "point 50 C: 1e-6 nan 1e-6 1e-6 A" C
} -returnCodes error -match glob -result {not a number*}

test points-inf "a point with an infinite current is an error" -body {
    log_points "point 50 C: 1e-6 1e-6 inf 1e-6 A" C
} -returnCodes error -match glob -result {not a number*}

test points-none "an empty log is an error" -body {
    log_points "" C
} -returnCodes error -result {no points in the log}

test points-sorted "points in temperature order, from either order" -body {
    set forward [sort_points {{-40 1 1 1 1} {27 2 2 2 2} {85 3 3 3 3}}]
    set backward [sort_points {{85 3 3 3 3} {27 2 2 2 2} {-40 1 1 1 1}}]
    list [expr {$forward eq $backward}] [lsearch -index 0 -all -inline $forward *]
} -result {1 {{-40 1 1 1 1} {27 2 2 2 2} {85 3 3 3 3}}}

test points-written "currents are written in uA" -body {
    set file [makeFile {} points.dat]
    write_points $file {{-40 9.91034E-07 9.9E-07 2E-06 5E-07}}
    string trim [fileutil::cat $file]
} -result {-40 0.991034 0.99 2 0.5}

test samples-read "one figure of each sample, in sample order" -body {
    sample_values [file join $cases plots_mc] pair_pct
} -result {1.0782378894e+00 -0.5}

test samples-missing "a sample without the figure is an error" -body {
    sample_values [file join $cases plots_mc] diode_na
} -returnCodes error -match glob -result {no diode_na in *}

test samples-garbled "a sample with a non-number is an error" -body {
    sample_values [file join $cases plots_garbled] pair_pct
} -returnCodes error -match glob -result {no pair_pct in *}

test samples-none "a folder with no samples is an error" -body {
    sample_values [file join $cases absent] pair_pct
} -returnCodes error -match glob -result {no sample logs under *}

cleanupTests
