# Drawn by script: writes cascode_n.mag (run by make layout)
source [file join [file dirname [info script]] draw_lib.tcl]
start_cell cascode_n

# sizes
set devices [cell_devices cascode_n]
matched_pair $devices M3 M4 n 2 "units of two"
set model [size_of $devices M3 model]
set w [size_of $devices M3 finger_width]
set l [size_of $devices M3 length]
set units [expr {[size_of $devices M3 fingers] / 2}]

proc on_grid {value} { expr {round($value * 100) / 100.0} }

# spacing
set gap 0.3
set margin 0.4
set dummy_fingers 2

# ABBA repeated over the row, dummies at the ends. With an odd number of
# units per device no order of one row has both centroids on the centre, and
# this one leaves them a third of a unit pitch apart.
set unit_width [device_width $l 2]
set unit_pitch [expr {$unit_width + $gap}]
set dummy_width [device_width $l $dummy_fingers]
set pattern {}
for {set i 0} {$i < 2 * $units} {incr i} {
    lappend pattern [string index ABBA [expr {$i % 4}]]
}
set row_width [expr {2 * $dummy_width + 2 * $units * $unit_pitch + $gap}]
set centre [on_grid [expr {$row_width / 2}]]
array set device_of {A M3 B M4}
array set source_of {A n1a B n1}
array set drain_of {A n4 B n2}
array set gate_of {A g3 B g4}

# ring, inner edge
set ring_x0 [expr {-$margin}]
set ring_x1 [expr {$row_width + $margin}]
set ring_y0 0.0
set y $margin
set ring_y1 [expr {$y + $w + 1.0}]

# Sources low and drains high over the diffusion, so that the source
# trunks leave downwards and the drain trunks upwards without crossing.
# Over the gate bars: g3, with g4 one track higher.
set track_width [expr {max(0.32, min(0.6, $w / 4.0 - 0.2))}]
foreach net {n1a n1 n4 n2} k {0 1 2 3} {
    set track($net) [expr {$y + 0.13 + $w * ($k + 0.5) / 4}]
}
set track(g3) [expr {$y + $w + 0.45}]
set track(g4) [expr {$y + $w + 1.05}]
foreach net {g3 n4 n1a n1 n2 g4} offset {-2.5 -1.5 -0.5 0.5 1.5 2.5} {
    set trunk_x($net) [expr {$centre + $offset}]
}

# dummies
set strap_y [expr {$y + 0.13 + $w / 2}]
shorted_dummy $model 0 $y $w $l $dummy_fingers
R metal1 [expr {$ring_x0 - 0.9}] [expr {$strap_y - 0.2}] [expr {[strip_x 0 $l 0] + 0.115}] [expr {$strap_y + 0.2}]
set x [on_grid [expr {$row_width - $dummy_width}]]
shorted_dummy $model $x $y $w $l $dummy_fingers
R metal1 [expr {[strip_x $x $l $dummy_fingers] - 0.115}] [expr {$strap_y - 0.2}] \
    [expr {$ring_x1 + 0.9}] [expr {$strap_y + 0.2}]

# units of two fingers, source drain source
set first_x [expr {$dummy_width + $gap}]
set x $first_x
foreach unit $pattern {
    device $model $x $y w $w l $l nf 2
    foreach i {0 1 2} net [list $source_of($unit) $drain_of($unit) $source_of($unit)] {
        via1 [strip_x $x $l $i] $track($net)
    }
    gate_bar $x $y $w $l 2
    set xc [expr {$x + $unit_width / 2}]
    if {$gate_of($unit) eq "g4"} {
        R metal1 [expr {$xc - 0.16}] [expr {$y + $w + 0.29}] [expr {$xc + 0.16}] [expr {$track(g4) + 0.16}]
    }
    via1 $xc $track($gate_of($unit))
    finger_marks $device_of($unit) $x $y $w $l 2
    set x [expr {$x + $unit_pitch}]
}

# metal2 tracks
set left [expr {[strip_x $first_x $l 0] - 0.16}]
set right [expr {[strip_x [expr {$x - $unit_pitch}] $l 2] + 0.16}]
foreach net {n1a n1 n4 n2} {
    R metal2 $left [expr {$track($net) - $track_width / 2}] $right [expr {$track($net) + $track_width / 2}]
}
foreach net {g3 g4} {
    R metal2 $left [expr {$track($net) - 0.2}] $right [expr {$track($net) + 0.2}]
}

tap_ring mvpsubdiff mvpsubdiffcont $ring_x0 $ring_y0 $ring_x1 $ring_y1

# metal3 trunks out through the top of the ring, and vss from its top strap
set top [expr {$ring_y1 + 1.0}]
foreach net {n4 n2 g3 g4 n1a n1} {
    via2 $trunk_x($net) $track($net)
    R metal3 [expr {$trunk_x($net) - 0.25}] [expr {$track($net) - 0.25}] [expr {$trunk_x($net) + 0.25}] $top
}
set trunk_x(vss) [expr {$ring_x0 + 0.4}]
port_riser $trunk_x(vss) [expr {$top - 0.3}] $top metal1

# ports
set number 1
foreach net {n4 n2 g3 g4 n1a n1 vss} {
    port_label $net metal3 $trunk_x($net) [expr {$top - 0.1}] $number
    incr number
}

finish_cell cascode_n
quit -noprompt
