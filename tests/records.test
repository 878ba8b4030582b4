package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts records.tcl]

test summary-greatest "the greatest drift is the worst, in either order" -body {
    list [lrange [population_summary {{7 2.1} {101 4.3} {33 2.9}} greatest] 0 1] \
         [lrange [population_summary {{33 2.9} {101 4.3} {7 2.1}} greatest] 0 1]
} -result {{101 4.3} {101 4.3}}

test summary-least "the least output is the worst, in either order" -body {
    list [lrange [population_summary {{5 0.85} {9 0.79}} least] 0 1] \
         [lrange [population_summary {{9 0.79} {5 0.85}} least] 0 1]
} -result {{9 0.79} {9 0.79}}

test summary-mean-sigma "mean and sample sigma of a known set" -body {
    lassign [population_summary {{1 1.0} {2 2.0} {3 3.0} {4 4.0}} greatest] sample worst mean spread
    format "%.4f %.4f" $mean $spread
} -result {2.5000 1.2910}

test summary-empty "a population with no samples fails" -body {
    population_summary {} greatest
} -returnCodes error -result "no samples"

test summary-garbled "a value that is not a number fails" -body {
    population_summary {{1 2.0} {2 nan%}} greatest
} -returnCodes error -result {sample 2: "nan%" is not a number}

test summary-nan "nan, which tcl takes for a double, fails" -body {
    population_summary {{1 2.0} {2 nan}} greatest
} -returnCodes error -result {sample 2: "nan" is not a number}

test summary-direction "an unknown direction fails" -body {
    population_summary {{1 2.0}} worst
} -returnCodes error -result "unknown direction worst"

cleanupTests
