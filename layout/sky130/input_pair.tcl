# Drawn by script: writes input_pair.mag (run by make layout)
source [file join [file dirname [info script]] draw_lib.tcl]
start_cell input_pair

# sizes
set devices [cell_devices input_pair]
matched_pair $devices M1 M2 n 4 "four equal units"
if {[size_of $devices MB polarity] ne "n"} {
    layout_error input_pair "MB is not of polarity n"
}
set model [size_of $devices M1 model]
set w [size_of $devices M1 finger_width]
set l [size_of $devices M1 length]
set unit_fingers [expr {[size_of $devices M1 fingers] / 4}]
set tail_model [size_of $devices MB model]
set tail_w [size_of $devices MB finger_width]
set tail_l [size_of $devices MB length]
set tail_fingers [size_of $devices MB fingers]

proc on_grid {value} { expr {round($value * 100) / 100.0} }

# Substrate tap across the cell, joined to both sides of the ring, with its
# contacts on the lower half and the metal1 strap on the upper half
proc tap_row {x0 x1 y} {
    set X0 [expr {$x0 - 1.0}]; set X1 [expr {$x1 + 1.0}]
    R mvpsubdiff $X0 $y $X1 [expr {$y + 1.0}]
    R locali [expr {$X0 + 0.1}] [expr {$y + 0.1}] [expr {$X1 - 0.1}] [expr {$y + 0.9}]
    R mvpsubdiffcont [expr {$x0 - 0.42}] [expr {$y + 0.25}] [expr {$x1 + 0.42}] [expr {$y + 0.42}]
    R metal1 [expr {$X0 + 0.1}] [expr {$y + 0.5}] [expr {$X1 - 0.1}] [expr {$y + 0.9}]
    R viali [expr {$X0 + 0.2}] [expr {$y + 0.63}] [expr {$X1 - 0.2}] [expr {$y + 0.8}]
}

# spacing
set gap 0.3
set margin 0.4
set tap_clearance 0.3
set dummy_fingers 2

# pair rows
set unit_width [device_width $l $unit_fingers]
set unit_pitch [expr {$unit_width + $gap}]
set dummy_width [device_width $l $dummy_fingers]
set pair_width [expr {2 * $dummy_width + 4 * $unit_width + 5 * $gap}]
set row_pitch [expr {$w + 1.3}]
set rows {{D A B B A D} {D B A A B D}}
array set device_of {A M1 B M2}
array set drain_of {A n1a B n1}
array set gate_of {A inn B inp}

# Split MB into the number of rows that brings each row nearest to the
# pair's width, with the fingers shared out as evenly as they go
set tail_rows [expr {max(1, round([device_width $tail_l $tail_fingers] / $pair_width))}]
set tail_split {}
for {set k 0} {$k < $tail_rows} {incr k} {
    lappend tail_split [expr {$tail_fingers / $tail_rows + ($k < $tail_fingers % $tail_rows ? 1 : 0)}]
}
set tail_width [device_width $tail_l [lindex $tail_split 0]]
set content_width [expr {max($pair_width, $tail_width)}]
set centre [on_grid [expr {$content_width / 2}]]

# ring, inner edge
set ring_x0 [expr {-$margin}]
set ring_x1 [expr {$content_width + $margin}]
set ring_y0 0.0

# rows from the bottom up: MB rows, each under a tap row, then the pair
set y $margin
set tail_y {}
set tap_y {}
foreach nf $tail_split {
    lappend tail_y $y
    set y [expr {$y + $tail_w + 0.57 + $tap_clearance}]
    lappend tap_y $y
    set y [expr {$y + 1.0 + $tap_clearance}]
}
set pair_y [list [expr {$y + $row_pitch}] $y]
set ring_y1 [expr {[lindex $pair_y 0] + $w + 1.0}]

# Over the diffusion of a pair row: n1a, tail and n1 from the bottom up.
# Over the gate bars: inn, with inp one track higher.
proc diffusion_track {y w count k} {
    expr {$y + 0.13 + $w * ($k + 0.5) / $count}
}
set track_width [expr {max(0.32, min(0.6, $w / 3.0 - 0.2))}]
set trunk_x(inn) [expr {$centre - 2.0}]
set trunk_x(n1a) [expr {$centre - 1.0}]
set trunk_x(tail) $centre
set trunk_x(n1) [expr {$centre + 1.0}]
set trunk_x(inp) [expr {$centre + 2.0}]

# pair
set first_x [on_grid [expr {($content_width - $pair_width) / 2}]]
foreach row $rows y $pair_y {
    foreach net {n1a tail n1} k {0 1 2} {
        set track($net) [diffusion_track $y $w 3 $k]
    }
    set track(inn) [expr {$y + $w + 0.45}]
    set track(inp) [expr {$y + $w + 1.05}]

    set x $first_x
    set column 0
    foreach unit $row {
        if {$unit eq "D"} {
            shorted_dummy $model $x $y $w $l $dummy_fingers
            set strap_y [expr {$y + 0.13 + $w / 2}]
            if {$column == 0} {
                R metal1 [expr {$ring_x0 - 0.9}] [expr {$strap_y - 0.2}] \
                    [expr {[strip_x $x $l 0] + 0.115}] [expr {$strap_y + 0.2}]
                set x [expr {$x + $dummy_width + $gap}]
            } else {
                R metal1 [expr {[strip_x $x $l $dummy_fingers] - 0.115}] [expr {$strap_y - 0.2}] \
                    [expr {$ring_x1 + 0.9}] [expr {$strap_y + 0.2}]
            }
            incr column
            continue
        }

        # The right half takes its sources and drains mirrored, which keeps
        # the row symmetric when a unit has an odd number of fingers
        device $model $x $y w $w l $l nf $unit_fingers
        for {set i 0} {$i <= $unit_fingers} {incr i} {
            set strip [expr {$column > 2 ? $unit_fingers - $i : $i}]
            set net [expr {$strip % 2 == 0 ? "tail" : $drain_of($unit)}]
            via1 [strip_x $x $l $i] $track($net)
        }
        gate_bar $x $y $w $l $unit_fingers
        set xc [expr {$x + $unit_width / 2}]
        if {$gate_of($unit) eq "inp"} {
            R metal1 [expr {$xc - 0.16}] [expr {$y + $w + 0.29}] [expr {$xc + 0.16}] [expr {$track(inp) + 0.16}]
        }
        via1 $xc $track($gate_of($unit))
        finger_marks $device_of($unit) $x $y $w $l $unit_fingers
        set x [expr {$x + $unit_pitch}]
        incr column
    }

    # metal2 tracks of the row
    set units_x [expr {$first_x + $dummy_width + $gap}]
    set left [expr {[strip_x $units_x $l 0] - 0.16}]
    set right [expr {[strip_x [expr {$units_x + 3 * $unit_pitch}] $l $unit_fingers] + 0.16}]
    foreach net {n1a tail n1} {
        R metal2 $left [expr {$track($net) - $track_width / 2}] $right [expr {$track($net) + $track_width / 2}]
    }
    foreach net {inn inp} {
        R metal2 $left [expr {$track($net) - 0.2}] $right [expr {$track($net) + 0.2}]
    }
    foreach net {n1a tail n1 inn inp} {
        via2 $trunk_x($net) $track($net)
        set trunk_bottom($net) [expr {$track($net) - 0.25}]
    }
}

# tail source
set row 0
foreach nf $tail_split y $tail_y {
    set x [on_grid [expr {($content_width - [device_width $tail_l $nf]) / 2}]]
    device $tail_model $x $y w $tail_w l $tail_l nf $nf
    set drain_track [diffusion_track $y $tail_w 1 0]
    set source_bottom [expr {$row == 0 ? $ring_y0 - 0.6 : [lindex $tap_y [expr {$row - 1}]] + 0.8}]
    for {set i 0} {$i <= $nf} {incr i} {
        set xs [strip_x $x $tail_l $i]
        if {$i % 2 == 0} {
            R metal1 [expr {$xs - 0.115}] $source_bottom [expr {$xs + 0.115}] [expr {$y + 0.5}]
        } else {
            via1 $xs $drain_track
        }
    }
    R metal2 [expr {[strip_x $x $tail_l 1] - 0.16}] [expr {$drain_track - 0.3}] \
        [expr {[strip_x $x $tail_l [expr {$nf - ($nf % 2 == 0)}]] + 0.16}] [expr {$drain_track + 0.3}]
    via2 $trunk_x(tail) $drain_track
    if {$row == 0} { set trunk_bottom(tail) [expr {$drain_track - 0.25}] }

    gate_bar $x $y $tail_w $tail_l $nf
    set bias_track [expr {$y + $tail_w + 0.45}]
    lappend bias_tracks $bias_track
    via1 [expr {$x + 0.5}] $bias_track
    R metal2 [expr {$ring_x0 - 1.0}] [expr {$bias_track - 0.2}] [expr {$x + 0.66}] [expr {$bias_track + 0.2}]
    incr row
}
# bias line over the ring's left side
set bias_x [expr {$ring_x0 - 0.7}]
R metal2 [expr {$bias_x - 0.2}] [expr {[lindex $bias_tracks 0] - 0.2}] \
    [expr {$bias_x + 0.2}] [expr {[lindex $bias_tracks end] + 0.2}]

# substrate
tap_ring mvpsubdiff mvpsubdiffcont $ring_x0 $ring_y0 $ring_x1 $ring_y1
foreach y $tap_y {
    tap_row $ring_x0 $ring_x1 $y
}

# metal3 trunks, out through the top of the ring
set top [expr {$ring_y1 + 1.0}]
foreach net {n1a n1 inn inp tail} {
    R metal3 [expr {$trunk_x($net) - 0.25}] $trunk_bottom($net) [expr {$trunk_x($net) + 0.25}] $top
}

# ibias up the left side, vss from the ring's top strap
set trunk_x(ibias) $bias_x
set trunk_x(vss) [expr {$ring_x0 + 1.4}]
port_riser $bias_x [lindex $bias_tracks end] $top
port_riser $trunk_x(vss) [expr {$top - 0.3}] $top metal1

# ports
set number 1
foreach net {n1a n1 inn inp tail ibias vss} {
    port_label $net metal3 $trunk_x($net) [expr {$top - 0.1}] $number
    incr number
}

finish_cell input_pair
quit -noprompt
