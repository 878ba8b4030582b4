# procs of the model bench (scripts/model.tcl), of scripts/records.tcl and of tests/model.test:
# reading ngspice's printed values, fitting the parameters of models/eb_bias.va from block
# simulations, the model's equations, and the comparison with the transistors

package require math::linearalgebra

# constants.vams, as OpenVAF compiles the model
set model_k 1.3806503e-23
set model_q 1.602176462e-19
set model_kelvin 273.15
# the design's ratio of Q8's emitter area to Q1's
set model_ratio 8.0
# the parameters of eb_bias.va that the bench fits, in the order of its .model card
set model_names {tnom is0 n xti eg r1 r1_tc1 r1_tc2 r2 r2_tc1 r2_tc2 m m_tc1 m_tc2}

# signoff's own ngspice settings, for a deck that a script runs itself, with the compiled
# model where one is given
proc model_spiceinit {{osdi {}}} {
    set lines {{set num_threads=1} {set ng_nomodcheck} {set norefvalue} {set numdgt=10} {set ngbehavior=hsa}}
    if {$osdi ne ""} {
        lappend lines "osdi $osdi"
    }
    return "[join $lines \n]\n"
}

# a plain decimal or exponent number; tcl's own double also takes nan, inf and hex
proc model_number {text what} {
    if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $text]} {
        error "$what: \"$text\" is not a number"
    }
    return [expr {double($text)}]
}

# temperatures as keys: 27, 27.0 and 2.7e1 are one point
proc model_key {temp} {
    return [format %g [model_number $temp temperature]]
}

# the points of a log: each line "TAG WORD..." with the first "name = value" line of each name
# that follows it; every point must hold each of names as a number. Returns a list of
# {words values}.
proc model_read {text tag names} {
    set points {}
    set words {}
    set values {}
    set inside 0
    foreach line [concat [split $text \n] [list "$tag-end"]] {
        set line [string trim $line]
        set next {}
        if {[regexp "^[list $tag](?:\\s+(.*))?\$" $line -> next] || $line eq "$tag-end"} {
            if {$inside} {
                foreach name $names {
                    if {![dict exists $values $name]} {
                        error "$tag [string trim $words]: no value of $name in the log"
                    }
                    dict set values $name [model_number [dict get $values $name] "$tag [string trim $words] $name"]
                }
                lappend points [list [string trim $words] $values]
            }
            set inside 1
            set words $next
            set values {}
        } elseif {$inside && [regexp {^([\w().\[\]]+)\s*=\s*(\S+)$} $line -> name value]} {
            # the first value after the tag line: a later one is a measure of the next point
            set name [string tolower $name]
            if {![dict exists $values $name]} {
                dict set values $name $value
            }
        }
    }
    if {[llength $points] == 0} {
        error "no $tag point in the log"
    }
    return $points
}

# least squares, columns scaled; rows is a list of coefficient lists
proc model_lsq {rows rhs} {
    set cols [llength [lindex $rows 0]]
    if {[llength $rows] < $cols} {
        error "[llength $rows] equations for $cols unknowns"
    }
    set scale {}
    for {set j 0} {$j < $cols} {incr j} {
        set big 0.0
        foreach row $rows {
            set big [expr {max($big, abs([lindex $row $j]))}]
        }
        if {$big == 0.0} {
            error "unknown $j has no equation"
        }
        lappend scale $big
    }
    set scaled [lmap row $rows {lmap value $row s $scale {expr {double($value) / $s}}}]

    # tcllib's solver takes a pseudo-inverse without a word where the columns are
    # dependent, so the singular values are checked first
    set singular [lindex [::math::linearalgebra::determineSVD $scaled] 1]
    set least [tcl::mathfunc::min {*}$singular]
    if {$least < 1e-12 * [tcl::mathfunc::max {*}$singular]} {
        error "the equations do not fix every unknown"
    }
    set x [::math::linearalgebra::leastSquaresSVD $scaled $rhs]
    return [lmap value $x s $scale {expr {$value / $s}}]
}

proc model_vt {temp_c} {
    global model_k model_q model_kelvin
    return [expr {$model_k * ($temp_c + $model_kelvin) / $model_q}]
}

proc model_distinct {values} {
    return [llength [lsort -unique -real $values]]
}

# one pnp unit: points {temp_c emitter_current vbe} to n, is0, xti and eg of
#   VBE = n VT ln(I / Is(T)),  Is(T) = Is0 (T/T0)^(xti/n) exp(eg / (n VT) (T/T0 - 1))
# which is linear in n, n ln Is0, xti and eg; it needs two currents and three temperatures
proc model_fit_diode {points tnom} {
    global model_kelvin
    set temps [lmap point $points {lindex $point 0}]
    set currents [lmap point $points {lindex $point 1}]
    if {[model_distinct $temps] < 3 || [model_distinct $currents] < 2} {
        error "the diode fit needs three temperatures and two currents, not [llength $points] points at [lsort -unique -real $temps] C"
    }
    set t0 [expr {$tnom + $model_kelvin}]
    set rows {}
    set rhs {}
    foreach point $points {
        lassign $point temp current vbe
        if {$current <= 0} {
            error "diode current $current is not positive"
        }
        set vt [model_vt $temp]
        set ratio [expr {($temp + $model_kelvin) / $t0}]
        lappend rows [list [expr {$vt * log($current)}] [expr {-$vt}] \
            [expr {-$vt * log($ratio)}] [expr {-($ratio - 1.0)}]]
        lappend rhs $vbe
    }
    lassign [model_lsq $rows $rhs] n nlnis xti eg
    if {$n <= 0} {
        error "the diode fit gives an emission coefficient of $n"
    }
    return [dict create n $n is0 [expr {exp($nlnis / $n)}] xti $xti eg $eg]
}

# points {temp_c value} to value(T) = v0 (1 + tc1 dT + tc2 dT^2), dT = T - tnom
proc model_fit_tc {points tnom} {
    set temps [lmap point $points {lindex $point 0}]
    if {[model_distinct $temps] < 3} {
        error "a fit of tc1 and tc2 needs three temperatures, not [lsort -unique -real $temps] C"
    }
    set rows {}
    set rhs {}
    foreach point $points {
        lassign $point temp value
        set dt [expr {$temp - $tnom}]
        lappend rows [list 1.0 $dt [expr {$dt * $dt}]]
        lappend rhs $value
    }
    lassign [model_lsq $rows $rhs] v0 v1 v2
    if {$v0 == 0} {
        error "the fit gives a value of 0 at $tnom C"
    }
    return [list $v0 [expr {$v1 / $v0}] [expr {$v2 / $v0}]]
}

# the model's equations, as in models/eb_bias.va; returns i_d, vbe, the branch current
# i_core and the output i_out
proc model_point {params temp_c} {
    global model_kelvin model_ratio
    dict with params {}
    set t [expr {$temp_c + $model_kelvin}]
    set t0 [expr {$tnom + $model_kelvin}]
    set dt [expr {$t - $t0}]
    set vt [model_vt $temp_c]
    set r1_t [expr {$r1 * (1.0 + $r1_tc1 * $dt + $r1_tc2 * $dt * $dt)}]
    set r2_t [expr {$r2 * (1.0 + $r2_tc1 * $dt + $r2_tc2 * $dt * $dt)}]
    set is_t [expr {$is0 * pow($t / $t0, $xti / $n) * exp($eg / ($n * $vt) * ($t / $t0 - 1.0))}]
    set i_d [expr {$n * $vt * log($model_ratio) / $r1_t}]
    set vbe [expr {$n * $vt * log($i_d / $is_t + 1.0)}]
    set i_core [expr {$i_d + $vbe / $r2_t}]
    set ratio [expr {$m * (1.0 + $m_tc1 * $dt + $m_tc2 * $dt * $dt)}]
    return [dict create i_d $i_d vbe $vbe i_core $i_core i_out [expr {$ratio * $i_core}]]
}

proc model_current {params temp_c} {
    return [dict get [model_point $params $temp_c] i_out]
}

# the .model card of eb_bias with every fitted parameter
proc model_card {name params} {
    global model_names
    set line ".model $name eb_bias"
    foreach key $model_names {
        if {![dict exists $params $key]} {
            error "no parameter $key for the model card"
        }
        append line " $key=[format %.10g [dict get $params $key]]"
    }
    return $line
}

# model: dict temperature -> current; circuit: dict temperature -> list of output currents.
# Largest |model - output| over every temperature and output, as a percentage of that
# output's own value at ref_c; returns {err_pct temperature output}
proc model_compare {model circuit {ref_c 27}} {
    set m {}
    dict for {temp value} $model {
        dict set m [model_key $temp] [model_number $value "model at $temp C"]
    }
    set c {}
    dict for {temp values} $circuit {
        dict set c [model_key $temp] [lmap value $values {model_number $value "output at $temp C"}]
    }
    set ref [model_key $ref_c]
    if {![dict exists $c $ref]} {
        error "no output at $ref_c C to compare with"
    }
    set missing {}
    foreach temp [dict keys $c] {
        if {![dict exists $m $temp]} {
            lappend missing "model at $temp C"
        }
    }
    foreach temp [dict keys $m] {
        if {![dict exists $c $temp]} {
            lappend missing "outputs at $temp C"
        }
    }
    if {$missing ne ""} {
        error "no value for [join $missing {, }]"
    }
    set refs [dict get $c $ref]
    set outputs [llength $refs]
    if {$outputs == 0} {
        error "no output at $ref_c C"
    }
    set worst [list -1.0 {} {}]
    dict for {temp values} $c {
        if {[llength $values] != $outputs} {
            error "[llength $values] outputs at $temp C, $outputs at $ref_c C"
        }
        set index 0
        foreach value $values base $refs {
            if {$base <= 0} {
                error "output $index at $ref_c C is $base, not positive"
            }
            set err [expr {100.0 * abs([dict get $m $temp] - $value) / $base}]
            if {$err > [lindex $worst 0]} {
                set worst [list $err $temp $index]
            }
            incr index
        }
    }
    return $worst
}
