# drawing procedures shared by the block scripts in layout/; every coordinate in um

# a block script sources this file from the project root, then calls begin_cell
proc begin_cell {name} {
    file mkdir build/layout
    cd build/layout
    foreach old [glob -nocomplain $name.mag $name.gds $name.ext] { file delete $old }
    snap internal
    units microns
    load $name -silent
    cellname delete (UNNAMED) -noprompt
}

# a spacing fault on the metal2 or metal4 lists fails the build before anything is written
proc end_cell {name} {
    set faults [expr {[check_spacing $::met2_shapes $::met2_space metal2] + \
                      [check_spacing $::met4_shapes $::met4_space metal4]}]
    if {$faults > 0} {
        puts "$name: $faults spacing faults"
        exit 1
    }
    writeall force
    gds write $name.gds
    quit -noprompt
}

# wiring rules (um)
set track_pitch 1.0
set track_half 0.25
set riser_half 0.15
set trunk_half 0.25
set met2_space 0.14
set met4_space 0.3

set met2_shapes {}
set met4_shapes {}

# geometry

proc grid {value} { return [expr {round($value * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc met2 {x1 y1 x2 y2 net} {
    lappend ::met2_shapes [list $x1 $y1 $x2 $y2 $net]
    rect metal2 $x1 $y1 $x2 $y2
}

proc met4 {x1 y1 x2 y2 net} {
    lappend ::met4_shapes [list $x1 $y1 $x2 $y2 $net]
    rect metal4 $x1 $y1 $x2 $y2
}

# contacts and vias, centred on (x, y)

proc mcon {x y} {
    square metal1 $x $y 0.16
    square viali $x $y 0.085
}

proc via1 {x y net} {
    square metal1 $x $y 0.16
    met2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}] $net
    square via1 $x $y 0.13
}

proc via2 {x y net} {
    met2 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}] $net
    square metal3 $x $y 0.25
    square via2 $x $y 0.14
}

proc via3 {x y} {
    square metal3 $x $y 0.25
    square metal4 $x $y 0.25
    square via3 $x $y 0.16
}

# tracks and trunks

proc channel {name ytop nets} {
    set y $ytop
    foreach net $nets {
        set ::track($name,$net) $y
        set y [expr {$y - $::track_pitch}]
    }
}

proc reach {chan net x} {
    if {![info exists ::track($chan,$net)]} {
        error "no track for $net in channel $chan"
    }
    lappend ::span($chan,$net) $x
}

# a metal2 riser from a via1 pad at (x, y) to the net's track in chan
proc riser {x y chan net} {
    via1 $x $y $net
    set yt $::track($chan,$net)
    met2 [expr {$x - $::riser_half}] [expr {min($y, $yt)}] \
         [expr {$x + $::riser_half}] [expr {max($y, $yt)}] $net
    via2 $x $yt $net
    reach $chan $net $x
}

proc trunk {net x chans} {
    set ys {}
    foreach chan $chans {
        set y $::track($chan,$net)
        lappend ys $y
        via3 $x $y
        reach $chan $net $x
    }
    set h $::trunk_half
    met4 [expr {$x - $h}] [expr {[tcl::mathfunc::min {*}$ys] - $h}] \
         [expr {$x + $h}] [expr {[tcl::mathfunc::max {*}$ys] + $h}] $net
}

proc draw_tracks {} {
    set h $::track_half
    foreach key [array names ::span] {
        lassign [split $key ,] chan net
        set xs $::span($key)
        set y $::track($key)
        rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - $h}] [expr {$y - $h}] \
                    [expr {[tcl::mathfunc::max {*}$xs] + $h}] [expr {$y + $h}]
    }
}

proc label_track {chan net {port 0}} {
    set xs $::span($chan,$net)
    set x [tcl::mathfunc::min {*}$xs]
    set y $::track($chan,$net)
    box values [grid $x]um [grid [expr {$y - 0.2}]]um [grid [expr {$x + 0.4}]]um [grid [expr {$y + 0.2}]]um
    label $net c metal3
    if {$port > 0} { port $net make $port }
}

# shapes of different nets closer than the rule fail the build
proc check_spacing {shapes space layer} {
    set faults 0
    set n [llength $shapes]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $shapes $i] ax1 ay1 ax2 ay2 anet
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            lassign [lindex $shapes $j] bx1 by1 bx2 by2 bnet
            if {$anet eq $bnet} continue
            if {$ax1 - $space < $bx2 && $bx1 - $space < $ax2 &&
                $ay1 - $space < $by2 && $by1 - $space < $ay2} {
                puts "spacing: $layer $anet ($ax1 $ay1) against $bnet ($bx1 $by1)"
                incr faults
            }
        }
    }
    return $faults
}

# devices

proc centre {name cx cy} {
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move e [grid [expr {$cx - ($x1 + $x2) / 2.0}]]um
    move n [grid [expr {$cy - ($y1 + $y2) / 2.0}]]um
    select clear
}

# a generated device centred on (cx, cy)
proc device {name type cx cy args} {
    box values 0 0 0 0
    magic::gencell sky130::$type $name {*}$args
    centre $name $cx $cy
}

# offsets of the generated MOS: contact strips, gate contacts and guard ring
proc mos {name type w l cx cy} {
    if {[string match *nfet* $type]} {
        set gate 0.275
        set ring 0.785
    } else {
        set gate 0.32
        set ring 0.83
    }
    device $name $type $cx $cy w $w l $l nf 1 guard 1
    set ::dev($name) [dict create cx $cx cy $cy w $w l $l \
        sd [expr {$l / 2.0 + 0.145}] \
        gate [expr {$w / 2.0 + $gate}] \
        ringx [expr {$l / 2.0 + 0.715}] \
        ringy [expr {$w / 2.0 + $ring}]]
}

proc geometry {name} {
    uplevel 1 [list dict with ::dev($name) {}]
}

# the right strip is the drain, the left the source
proc drain {name chan net} {
    geometry $name
    riser [expr {$cx + $sd}] $cy $chan $net
}

proc source_riser {name chan net} {
    geometry $name
    riser [expr {$cx - $sd}] $cy $chan $net
}

# the bottom gate contact; its pad clears the contact strips by 0.16
proc gate {name chan net} {
    geometry $name
    riser $cx [expr {$cy - $gate - 0.045}] $chan $net
}

# the drain of a short device leaves through a metal1 jog past its ring
proc drain_out {name chan net} {
    geometry $name
    set x [expr {$cx + $ringx + 0.6}]
    rect metal1 [expr {$cx + $sd - 0.115}] [expr {$cy - 0.16}] [expr {$x + 0.16}] [expr {$cy + 0.16}]
    riser $x $cy $chan $net
}

# a contact strip shorted to the ring in locali
proc strap {name side} {
    geometry $name
    set s [expr {$side eq "left" ? -1 : 1}]
    set xa [expr {$cx + $s * ($sd - 0.085)}]
    set xb [expr {$cx + $s * ($ringx + 0.085)}]
    rect locali [expr {min($xa, $xb)}] [expr {$cy - 0.15}] [expr {max($xa, $xb)}] [expr {$cy + 0.15}]
}

proc strap_gate {name} {
    geometry $name
    rect locali [expr {$cx - 0.2}] [expr {$cy + $gate}] [expr {$cx + 0.2}] [expr {$cy + $ringy}]
}

# the ring's left side to a track
# rise lifts the tie above a source jog, by um or to the ring's top corner (top)
proc tie {name chan net {rise 0}} {
    geometry $name
    if {$rise eq "top"} {
        set rise $ringy
    }
    set x [expr {$cx - $ringx}]
    set y [expr {$cy + $rise}]
    mcon $x $y
    riser $x $y $chan $net
}

proc ring_width {l} { return [expr {$l + 1.43}] }

# a row of devices from x at height y over channel chan, each listed as name type w l
# drain gate source; the body follows the type, and a short device's drain leaves
# sideways; returns the x after the row
proc mos_row {devices chan x y gap} {
    foreach {name type w l d g s} $devices {
        set body [expr {[string match *nfet* $type] ? "VSS" : "VDD"}]
        set margin [expr {$body eq "VSS" ? 0.785 : 0.83}]
        set cx [expr {$x + [ring_width $l] / 2.0}]
        mos $name $type $w $l $cx [expr {$y + $w / 2.0 + $margin}]
        tie $name $chan $body
        if {$s eq $body} {
            strap $name left
        } else {
            source_riser $name $chan $s
        }
        if {$l < 1} {
            drain_out $name $chan $d
            set x [expr {$x + 0.8}]
        } else {
            drain $name $chan $d
        }
        gate $name $chan $g
        set x [expr {$x + [ring_width $l] + $gap}]
    }
    return $x
}

# a row of devices, each listed as name type w l drain gate source body, with shared
# rings where gap is 0. A dummy (MD*) has every terminal on its ring, a source on the
# body is strapped, a gate given as strap is tied to the ring, and short devices
# leave sideways.
proc device_row {chan x y gap devices} {
    foreach {name type w l d g s body} $devices {
        set pfet [string match *pfet* $type]
        set short [expr {$l < 1}]
        set side [expr {$short && $s ne $body}]
        if {$side} { set x [expr {$x + 0.8}] }
        set cx [expr {$x + [ring_width $l] / 2.0}]
        mos $name $type $w $l $cx [expr {$y + $w / 2.0 + ($pfet ? 0.83 : 0.785)}]
        if {[string match MD* $name]} {
            tie $name $chan $body
            strap $name left
            strap $name right
            strap_gate $name
            set x [expr {$x + [ring_width $l] + $gap}]
            continue
        }
        if {$side} {
            tie $name $chan $body top
            source_out $name $chan $s
        } else {
            tie $name $chan $body
            if {$s eq $body} {
                strap $name left
            } else {
                source_riser $name $chan $s
            }
        }
        if {$short} {
            drain_out $name $chan $d
            set x [expr {$x + 0.8}]
        } else {
            drain $name $chan $d
        }
        if {$g eq "strap"} {
            strap_gate $name
        } else {
            gate $name $chan $g
        }

        # the gate contacts of a short device hold too little metal1 on their own
        if {$short} {
            geometry $name
            foreach sign {-1 1} {
                square metal1 $cx [expr {$cy + $sign * ($gate + 0.045)}] 0.16
            }
        }
        set x [expr {$x + [ring_width $l] + $gap}]
    }
    return $x
}

# a substrate tap ring on the centreline box, 0.17 contact in 0.41 tap
proc tap_ring {x1 y1 x2 y2} {
    foreach {layer half} {psd 0.205 locali 0.165 psc 0.085} {
        rect $layer [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y1 + $half}]
        rect $layer [expr {$x1 - $half}] [expr {$y2 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]
        rect $layer [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x1 + $half}] [expr {$y2 + $half}]
        rect $layer [expr {$x2 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]
    }
}

# pnp units: the kit's fixed cell, 6.7 um square, emitter pad centred; the
# locali straps sit at the middle of a side, from 3.0 to 3.7 um
set pnp_size 6.7
set pnp_pitch 7.5
set pnp_ring 1.0

proc pnp {name x0 y0} {
    box values [grid $x0]um [grid $y0]um [grid $x0]um [grid $y0]um
    getcell sky130_fd_pr__rf_pnp_05v5_W3p40L3p40
    identify $name
    select clear
    # base ring to collector ring, both on VSS
    rect locali [expr {$x0 + 3.0}] [expr {$y0 + 0.5}] [expr {$x0 + 3.7}] [expr {$y0 + 1.1}]
    rect locali [expr {$x0 + 3.0}] [expr {$y0 + 5.6}] [expr {$x0 + 3.7}] [expr {$y0 + 6.2}]
}

# a dummy: emitter to base as well
proc pnp_dummy {name x0 y0} {
    pnp $name $x0 $y0
    rect locali [expr {$x0 + 3.0}] [expr {$y0 + 1.2}] [expr {$x0 + 3.7}] [expr {$y0 + 1.75}]
}

proc emitter {x0 y0} {
    return [list [expr {$x0 + 3.35}] [expr {$y0 + 3.35}]]
}

# an nx by ny array at the pnp pitch, collector rings joined, one tap ring
proc pnp_array {names x0 y0 nx ny} {
    set p $::pnp_pitch
    set k 0
    for {set j 0} {$j < $ny} {incr j} {
        for {set i 0} {$i < $nx} {incr i} {
            set x [expr {$x0 + $i * $p}]
            set y [expr {$y0 + $j * $p}]
            set name [lindex $names $k]
            if {[string match QD* $name]} {
                pnp_dummy $name $x $y
            } else {
                pnp $name $x $y
            }
            incr k
            if {$i < $nx - 1} {
                rect locali [expr {$x + 6.3}] [expr {$y + 3.0}] [expr {$x + $p + 0.4}] [expr {$y + 3.7}]
            }
            if {$j < $ny - 1} {
                rect locali [expr {$x + 3.0}] [expr {$y + 6.3}] [expr {$x + 3.7}] [expr {$y + $p + 0.4}]
            }
        }
    }
    set g $::pnp_ring
    set x1 [expr {$x0 - $g}]
    set y1 [expr {$y0 - $g}]
    set x2 [expr {$x0 + ($nx - 1) * $p + $::pnp_size + $g}]
    set y2 [expr {$y0 + ($ny - 1) * $p + $::pnp_size + $g}]
    tap_ring $x1 $y1 $x2 $y2
    for {set i 0} {$i < $nx} {incr i} {
        set x [expr {$x0 + $i * $p}]
        rect locali [expr {$x + 3.0}] [expr {$y1 - 0.085}] [expr {$x + 3.7}] [expr {$y0 + 0.4}]
        rect locali [expr {$x + 3.0}] [expr {$y2 - $g - 0.4}] [expr {$x + 3.7}] [expr {$y2 + 0.085}]
    }
    for {set j 0} {$j < $ny} {incr j} {
        set y [expr {$y0 + $j * $p}]
        rect locali [expr {$x1 - 0.085}] [expr {$y + 3.0}] [expr {$x0 + 0.4}] [expr {$y + 3.7}]
        rect locali [expr {$x2 - $g - 0.4}] [expr {$y + 3.0}] [expr {$x2 + 0.085}] [expr {$y + 3.7}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# the source of a short device leaves through a metal1 jog past the left side of its ring,
# where a tie at the middle of the side would short it, so such a device is tied higher up
proc source_out {name chan net} {
    geometry $name
    set x [expr {$cx - $ringx - 0.6}]
    rect metal1 [expr {$x - 0.16}] [expr {$cy - 0.16}] [expr {$cx - $sd + 0.115}] [expr {$cy + 0.16}]
    riser $x $cy $chan $net
}

# the kit's small pnp cell, 3.98 um square, emitter pad centred at 1.99 um; a locali
# strap at the middle of the left side joins the base ring to the collector ring
set pnp_small_size 3.98

proc pnp_small {name x0 y0} {
    box values [grid $x0]um [grid $y0]um [grid $x0]um [grid $y0]um
    getcell sky130_fd_pr__rf_pnp_05v5_W0p68L0p68
    identify $name
    select clear
    rect locali [expr {$x0 + 0.6}] [expr {$y0 + 1.7}] [expr {$x0 + 0.98}] [expr {$y0 + 2.3}]
}

# an nx by ny array of the small pnp cell, collector rings joined and strapped to one
# tap ring, whose centreline box is returned
set pnp_small_pitch 4.5

proc pnp_small_array {names x0 y0 nx ny} {
    set p $::pnp_small_pitch
    set k 0
    for {set j 0} {$j < $ny} {incr j} {
        for {set i 0} {$i < $nx} {incr i} {
            set x [expr {$x0 + $i * $p}]
            set y [expr {$y0 + $j * $p}]
            pnp_small [lindex $names $k] $x $y
            incr k
            if {$i < $nx - 1} {
                rect locali [expr {$x + 3.6}] [expr {$y + 1.7}] [expr {$x + $p + 0.4}] [expr {$y + 2.3}]
            }
            if {$j < $ny - 1} {
                rect locali [expr {$x + 1.7}] [expr {$y + 3.6}] [expr {$x + 2.3}] [expr {$y + $p + 0.4}]
            }
        }
    }
    set g $::pnp_ring
    set size $::pnp_small_size
    set x1 [expr {$x0 - $g}]
    set y1 [expr {$y0 - $g}]
    set x2 [expr {$x0 + ($nx - 1) * $p + $size + $g}]
    set y2 [expr {$y0 + ($ny - 1) * $p + $size + $g}]
    tap_ring $x1 $y1 $x2 $y2
    for {set i 0} {$i < $nx} {incr i} {
        set x [expr {$x0 + $i * $p}]
        rect locali [expr {$x + 1.7}] [expr {$y1 - 0.085}] [expr {$x + 2.3}] [expr {$y0 + 0.4}]
        rect locali [expr {$x + 1.7}] [expr {$y2 - $g - 0.4}] [expr {$x + 2.3}] [expr {$y2 + 0.085}]
    }
    for {set j 0} {$j < $ny} {incr j} {
        set y [expr {$y0 + $j * $p}]
        rect locali [expr {$x1 - 0.085}] [expr {$y + 1.7}] [expr {$x0 + 0.4}] [expr {$y + 2.3}]
        rect locali [expr {$x2 - $g - 0.4}] [expr {$y + 1.7}] [expr {$x2 + 0.085}] [expr {$y + 2.3}]
    }
    return [list $x1 $y1 $x2 $y2]
}
