# Drawn by script: writes mirror.mag, the PMOS mirror with its cascodes (run by make layout)
source [file join [file dirname [info script]] draw_lib.tcl]
start_cell mirror

set devices [cell_devices mirror]

# matched halves
matched_pair $devices M5 M6 p 2 "two equal halves"
matched_pair $devices M7 M8 p 2 "two equal halves"

foreach {row device} {mirror M5 cascode M7 bypass MD7} {
    set ${row}(model) [size_of $devices $device model]
    set ${row}(w) [size_of $devices $device finger_width]
    set ${row}(l) [size_of $devices $device length]
    set ${row}(nf) [size_of $devices $device fingers]
}
set mirror(half) [expr {$mirror(nf) / 2}]
set cascode(half) [expr {$cascode(nf) / 2}]

# spacing
set gap 0.6
set margin 0.6
set dummy_nf 2
set top_y [expr {$mirror(w) + 1.0}]

proc on_grid {value} { expr {round($value / 0.005) * 0.005} }

# Strips of a half as {x net ...}, sources on the even strips counted from the
# cell's edge, so that the right half is the mirror image of the left one
proc strips {x l nf side source drain} {
    set result {}
    for {set i 0} {$i <= $nf} {incr i} {
        set from_edge [expr {$side eq "left" ? $i : $nf - $i}]
        lappend result [strip_x $x $l $i] [expr {$from_edge % 2 ? $drain : $source}]
    }
    return $result
}

proc centre_of {x l nf} { expr {$x + [device_width $l $nf] / 2.0} }

# metal2 bus over every x it has to reach
proc bus {net y} {
    global reach
    set xs [lsort -real $reach($net)]
    R metal2 [expr {[lindex $xs 0] - 0.2}] [expr {$y - 0.25}] [expr {[lindex $xs end] + 0.2}] [expr {$y + 0.25}]
}

# frames of the left halves, counted out from the axis x = 0
set mirror_width [device_width $mirror(l) $mirror(half)]
set cascode_width [device_width $cascode(l) $cascode(half)]
set bypass_width [device_width $bypass(l) $bypass(nf)]
set bottom_dummy_width [device_width $mirror(l) $dummy_nf]
set top_dummy_width [device_width $cascode(l) $dummy_nf]

set x(M6) [expr {-$gap / 2 - $mirror_width}]
set x(M5) [expr {$x(M6) - $gap - $mirror_width}]
set x(bottom_dummy) [expr {$x(M5) - $gap - $bottom_dummy_width}]
set bypass_x [on_grid [expr {-$bypass_width / 2}]]
set x(M8) [expr {$bypass_x - $gap - $cascode_width}]
set x(M7) [expr {$x(M8) - $gap - $cascode_width}]
set x(top_dummy) [expr {$x(M7) - $gap - $top_dummy_width}]

# track heights
set bottom_track(n3a) [on_grid [expr {0.13 + $mirror(w) / 4}]]
set bottom_track(n3) [on_grid [expr {0.13 + 3 * $mirror(w) / 4}]]
set k 0
foreach net {n3a n4 n3 n2} {
    set top_track($net) [on_grid [expr {$top_y + 0.13 + (2 * $k + 1) * $cascode(w) / 8}]]
    incr k
}
set bar_y [expr {$mirror(w) + 0.45}]
set g8_y [expr {$top_y + $cascode(w) + 0.45}]
set g7_y [expr {$top_y + $cascode(w) + 1.25}]

if {$mirror(w) < 2.0} {
    layout_error mirror "M5 fingers of $mirror(w) um leave no room for the two drain tracks"
}
if {$cascode(w) < 3.2} {
    layout_error mirror "M7 fingers of $cascode(w) um leave no room for the four tracks"
}
if {$bypass(w) > $cascode(w) || $top_track(n3a) + 0.16 > $top_y + $bypass(w) + 0.13} {
    layout_error mirror "MD7 fingers of $bypass(w) um do not fit the tracks of the M7 and M8 row"
}

# links between the rows, left of the axis
set link(n3a) [centre_of $x(M7) $cascode(l) $cascode(half)]
set link(n4) [expr {$link(n3a) - 1.2}]
set link(n3) [centre_of $x(M8) $cascode(l) $cascode(half)]
if {$link(n4) < $x(M5) + 0.5} {
    layout_error mirror "the M7 and M8 row is wider than the M5 and M6 gate bar that n4 lands on"
}
foreach net {n3a n4 n3} {
    set reach($net) [list $link($net) [expr {-$link($net)}]]
}
set trunk(n2) 0
set trunk(g7) -1.0
set trunk(g8) 1.0
foreach net {n2 g7 g8} { set reach($net) [list $trunk($net)] }

# guard ring, inner edge
set half_span [expr {max(-$x(bottom_dummy), -$x(top_dummy)) + $margin}]
set ring_x0 [expr {-$half_span}]
set ring_x1 $half_span
set ring_y0 [expr {-$margin}]
set ring_y1 [expr {$top_y + $cascode(w) + 1.1}]
set cell_top [expr {$ring_y1 + 1.5}]

# M5 and M6 row, sources down to the ring
foreach device {M5 M6} drain {n3a n3} {
    foreach side {left right} {
        set xd [expr {$side eq "left" ? $x($device) : -$x($device) - $mirror_width}]
        device $mirror(model) $xd 0 w $mirror(w) l $mirror(l) nf $mirror(half)
        finger_marks $device $xd 0 $mirror(w) $mirror(l) $mirror(half)
        foreach {xs net} [strips $xd $mirror(l) $mirror(half) $side vdd $drain] {
            if {$net eq "vdd"} {
                R metal1 [expr {$xs - 0.115}] [expr {$ring_y0 - 0.7}] [expr {$xs + 0.115}] 0.5
            } else {
                via1 $xs $bottom_track($net)
                lappend reach($net) $xs
            }
        }
    }
}
R metal1 [expr {$x(M5) + 0.31}] [expr {$mirror(w) + 0.29}] \
    [expr {-$x(M5) - 0.31}] [expr {$mirror(w) + 0.61}]

# M7 and M8 row
foreach device {M7 M8} source {n3a n3} drain {n4 n2} gate {g7 g8} {
    foreach side {left right} {
        set xd [expr {$side eq "left" ? $x($device) : -$x($device) - $cascode_width}]
        device $cascode(model) $xd $top_y w $cascode(w) l $cascode(l) nf $cascode(half)
        finger_marks $device $xd $top_y $cascode(w) $cascode(l) $cascode(half)
        foreach {xs net} [strips $xd $cascode(l) $cascode(half) $side $source $drain] {
            via1 $xs $top_track($net)
            lappend reach($net) $xs
        }
        gate_bar $xd $top_y $cascode(w) $cascode(l) $cascode(half)
        set xc [centre_of $xd $cascode(l) $cascode(half)]
        if {$gate eq "g7"} {
            R metal1 [expr {$xc - 0.16}] [expr {$top_y + $cascode(w) + 0.29}] [expr {$xc + 0.16}] [expr {$g7_y + 0.16}]
            via1 $xc $g7_y
        } else {
            via1 $xc $g8_y
        }
        lappend reach($gate) $xc
    }
}

# start-up bypass on the axis, gate tied to its drains
device $bypass(model) $bypass_x $top_y w $bypass(w) l $bypass(l) nf $bypass(nf)
gate_bar $bypass_x $top_y $bypass(w) $bypass(l) $bypass(nf)
foreach {xs net} [strips $bypass_x $bypass(l) $bypass(nf) left n3a n4] {
    if {$net eq "n4"} {
        set top [expr {max($top_y + $bypass(w) + 0.45, $top_track(n4) + 0.16)}]
        R metal1 [expr {$xs - 0.115}] [expr {$top_y + $bypass(w)}] [expr {$xs + 0.115}] $top
        # The gate bar stops short of the end strips, so it is carried out to an end drain here
        R metal1 [expr {$bypass_x + 0.31}] [expr {$top_y + $bypass(w) + 0.29}] \
            [expr {$xs + 0.115}] [expr {$top_y + $bypass(w) + 0.61}]
    }
    via1 $xs $top_track($net)
    lappend reach($net) $xs
}

# dummies, strapped to the ring
foreach side {left right} {
    set xd [expr {$side eq "left" ? $x(bottom_dummy) : -$x(bottom_dummy) - $bottom_dummy_width}]
    shorted_dummy $mirror(model) $xd 0 $mirror(w) $mirror(l) $dummy_nf
    for {set i 0} {$i <= $dummy_nf} {incr i} {
        set xs [strip_x $xd $mirror(l) $i]
        R metal1 [expr {$xs - 0.115}] [expr {$ring_y0 - 0.7}] [expr {$xs + 0.115}] 0.5
    }

    set xd [expr {$side eq "left" ? $x(top_dummy) : -$x(top_dummy) - $top_dummy_width}]
    shorted_dummy $cascode(model) $xd $top_y $cascode(w) $cascode(l) $dummy_nf
    set xc [centre_of $xd $cascode(l) $dummy_nf]
    R metal1 [expr {$xc - 0.2}] [expr {$top_y + $cascode(w) + 0.5}] [expr {$xc + 0.2}] [expr {$ring_y1 + 0.7}]
}

# metal2 buses
bus n3a $bottom_track(n3a)
bus n3 $bottom_track(n3)
foreach net {n3a n4 n3 n2} { bus $net $top_track($net) }
bus g8 $g8_y
bus g7 $g7_y

# metal3 links and trunks up to the cell's top edge
set link_bottom(n3a) $bottom_track(n3a)
set link_bottom(n4) $bar_y
set link_bottom(n3) $bottom_track(n3)
foreach net {n3a n4 n3} {
    foreach xl [list $link($net) [expr {-$link($net)}]] {
        if {$net eq "n4"} { via1 $xl $bar_y }
        via2 $xl $link_bottom($net)
        via2 $xl $top_track($net)
        R metal3 [expr {$xl - 0.25}] [expr {$link_bottom($net) - 0.25}] [expr {$xl + 0.25}] $cell_top
    }
    set trunk($net) $link($net)
}
foreach net {n2 g7 g8} y [list $top_track(n2) $g7_y $g8_y] {
    via2 $trunk($net) $y
    R metal3 [expr {$trunk($net) - 0.25}] [expr {$y - 0.25}] [expr {$trunk($net) + 0.25}] $cell_top
}

tap_ring mvnsubdiff mvnsubdiffcont $ring_x0 $ring_y0 $ring_x1 $ring_y1
R nwell [expr {$ring_x0 - 1.5}] [expr {$ring_y0 - 1.5}] [expr {$ring_x1 + 1.5}] $cell_top

# ports
set n 1
foreach net {n4 n2 g7 g8 n3a n3} {
    port_label $net metal3 $trunk($net) [expr {$cell_top - 0.3}] $n
    incr n
}
# vdd from the ring's top strap, clear of the trunks
set vdd_x [on_grid [expr {$link(n4) - 3.0}]]
port_riser $vdd_x [expr {$ring_y1 + 0.8}] $cell_top metal1
port_label vdd metal3 $vdd_x [expr {$cell_top - 0.3}] $n

finish_cell mirror
quit -noprompt
