# readings of bench logs for the datasheet's curves; numbers are checked by model_number
# of scripts/model_fit.tcl

# "point 27 C: i0 i1 i2 i3 A" lines of tempco and line; a point off its
# operating point, a garbled line or a log with none is an error
proc log_points {text unit} {
    set points {}
    foreach line [split $text \n] {
        if {![string match "point *" $line]} {
            continue
        }
        if {[string match "*not at its operating point*" $line]} {
            error "off its operating point: $line"
        }
        if {![regexp "^point (\\S+) $unit: (\\S+) (\\S+) (\\S+) (\\S+) A\$" $line -> x i0 i1 i2 i3]} {
            error "garbled point: $line"
        }
        foreach value [list $x $i0 $i1 $i2 $i3] {
            if {[catch {model_number $value point}]} {
                error "not a number in: $line"
            }
        }
        lappend points [list $x $i0 $i1 $i2 $i3]
    }
    if {[llength $points] == 0} {
        error "no points in the log"
    }
    return $points
}

proc sort_points {points} {
    lsort -real -index 0 $points
}

# one row a point, currents in uA
proc write_points {file points} {
    set lines {}
    foreach point $points {
        set row [list [lindex $point 0]]
        foreach current [lrange $point 1 end] {
            lappend row [format %.6g [expr {$current * 1e6}]]
        }
        lappend lines [join $row " "]
    }
    fileutil::writeFile $file [join $lines \n]\n
}

# the figure NAME of every sample's run.log in a bench's folder of a signoff sim run
proc sample_values {folder name} {
    set logs [glob -nocomplain -directory $folder -type f *_sample_*/run.log]
    if {[llength $logs] == 0} {
        error "no sample logs under $folder"
    }
    set values {}
    foreach log [lsort -dictionary $logs] {
        if {![regexp -line "^$name\\s*=\\s*(\\S+)\\s*\$" [fileutil::cat $log] -> value]
                || [catch {model_number $value $name}]} {
            error "no $name in $log"
        }
        lappend values $value
    }
    return $values
}
