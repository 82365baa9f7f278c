# Drawn by script: writes second_stage.mag (run by make layout)
source [file join [file dirname [info script]] draw_lib.tcl]
start_cell second_stage

set devices [cell_devices second_stage]
foreach device {M9 M10} {
    foreach field {model finger_width fingers length} {
        set size($device,$field) [size_of $devices $device $field]
    }
}
set w9 $size(M9,finger_width); set l9 $size(M9,length); set nf9 $size(M9,fingers)
set w10 $size(M10,finger_width); set l10 $size(M10,length); set nf10 $size(M10,fingers)

# substrate tap row, 1 um high
proc tap_row {x0 x1 y} {
    R mvpsubdiff $x0 $y $x1 [expr {$y + 1.0}]
    R locali [expr {$x0 + 0.1}] [expr {$y + 0.1}] [expr {$x1 - 0.1}] [expr {$y + 0.9}]
    R mvpsubdiffcont [expr {$x0 + 0.58}] [expr {$y + 0.25}] [expr {$x1 - 0.58}] [expr {$y + 0.42}]
    R viali [expr {$x0 + 0.2}] [expr {$y + 0.58}] [expr {$x1 - 0.2}] [expr {$y + 0.75}]
    R metal1 [expr {$x0 + 0.1}] [expr {$y + 0.1}] [expr {$x1 - 0.1}] [expr {$y + 0.9}]
}

# Metal1 over the full width of a ring, for the supply current
proc ring_rail {x0 y0 x1 y1} {
    foreach {a b c d} [list $x0 $y0 $x1 [expr {$y0 + 1.0}]  $x0 [expr {$y1 - 1.0}] $x1 $y1 \
                            $x0 $y0 [expr {$x0 + 1.0}] $y1  [expr {$x1 - 1.0}] $y0 $x1 $y1] {
        R metal1 [expr {$a + 0.1}] [expr {$b + 0.1}] [expr {$c - 0.1}] [expr {$d - 0.1}]
    }
}

set side_gap 0.5
set bottom_gap 0.3
set top_gap 0.9
set row_pitch [expr {$w9 + $bottom_gap + $top_gap + 1.0}]
set trunk_space 2.0
set well_gap 1.0
set stage_height [expr {$well_gap + 1.5 + $bottom_gap + $w10 + $top_gap + 2.5}]

# M9 fingers in row r, the first rows taking the remainder
proc row_fingers {nf rows r} {
    expr {$nf / $rows + ($r < $nf % $rows ? 1 : 0)}
}

# rows of M9 that bring the cell closest to square
set rows 1
set best_gap Inf
for {set candidate 1} {$candidate <= $nf9} {incr candidate} {
    set width [expr {[device_width $l9 [row_fingers $nf9 $candidate 0]] + 2 * ($side_gap + 1.0 + $trunk_space)}]
    set height [expr {$candidate * $row_pitch + 2.0 + $stage_height}]
    if {abs($width - $height) < $best_gap} {
        set best_gap [expr {abs($width - $height)}]
        set rows $candidate
    }
}
set row_width [device_width $l9 [row_fingers $nf9 $rows 0]]

# substrate ring around the M9 rows
set pring [list [expr {-$side_gap}] [expr {-$bottom_gap}] [expr {$row_width + $side_gap}] \
    [expr {($rows - 1) * $row_pitch + $w9 + $top_gap}]]
lassign $pring px0 py0 px1 py1
set ibias_trunk [expr {$px0 - 1.0 - $trunk_space / 2}]
set out_trunk [expr {$px1 + 1.0 + $trunk_space / 2}]

# M9 rows, a tap row under each but the first, drains and gates out on metal2
for {set r 0} {$r < $rows} {incr r} {
    set y [expr {$r * $row_pitch}]
    set nf [row_fingers $nf9 $rows $r]
    device $size(M9,model) 0 $y w $w9 l $l9 nf $nf
    gate_bar 0 $y $w9 $l9 $nf
    if {$r > 0} {
        set tap_y [expr {$y - $bottom_gap - 1.0}]
        tap_row [expr {$px0 - 1.0}] [expr {$px1 + 1.0}] $tap_y
        strips_down 0 $y $l9 $nf 0 [expr {$tap_y + 0.5}]
    } else {
        strips_down 0 $y $l9 $nf 0 [expr {$py0 - 0.5}]
    }

    # drains to the out trunk
    set drain_y [expr {$y + 0.13 + $w9 / 2.0}]
    for {set i 1} {$i <= $nf} {incr i 2} {
        via1 [strip_x 0 $l9 $i] $drain_y
    }
    R metal2 [expr {[strip_x 0 $l9 1] - 0.16}] [expr {$drain_y - 0.25}] $out_trunk [expr {$drain_y + 0.25}]

    # gate to the ibias trunk
    set gate_y [expr {$y + $w9 + 0.45}]
    via1 0.6 $gate_y
    R metal2 $ibias_trunk [expr {$gate_y - 0.25}] 0.76 [expr {$gate_y + 0.25}]
}
tap_ring mvpsubdiff mvpsubdiffcont {*}$pring
ring_rail [expr {$px0 - 1.0}] [expr {$py0 - 1.0}] [expr {$px1 + 1.0}] [expr {$py1 + 1.0}]

# M10 above, right-aligned with the rows, in its own n-well
set x10 [expr {$px1 - $side_gap - [device_width $l10 $nf10]}]
set y10 [expr {$py1 + 1.0 + $well_gap + 1.5 + $bottom_gap}]
device $size(M10,model) $x10 $y10 w $w10 l $l10 nf $nf10
gate_bar $x10 $y10 $w10 $l10 $nf10
set nring [list [expr {$x10 - $side_gap}] [expr {$y10 - $bottom_gap}] $px1 [expr {$y10 + $w10 + $top_gap}]]
lassign $nring nx0 ny0 nx1 ny1
strips_down $x10 $y10 $l10 $nf10 0 [expr {$ny0 - 0.5}]
tap_ring mvnsubdiff mvnsubdiffcont {*}$nring
ring_rail [expr {$nx0 - 1.0}] [expr {$ny0 - 1.0}] [expr {$nx1 + 1.0}] [expr {$ny1 + 1.0}]
R nwell [expr {$nx0 - 1.5}] [expr {$ny0 - 1.5}] [expr {$nx1 + 1.5}] [expr {$ny1 + 1.5}]

# M10 drains on a wide bus to the out trunk
set drain_y [expr {$y10 + 0.13 + $w10 / 2.0}]
for {set i 1} {$i <= $nf10} {incr i 2} {
    via1 [strip_x $x10 $l10 $i] $drain_y
}
R metal2 [expr {[strip_x $x10 $l10 1] - 0.16}] [expr {$drain_y - 0.5}] $out_trunk [expr {$drain_y + 0.5}]

# n2 up to the top edge
set top_edge [expr {$ny1 + 2.5}]
set n2_x [expr {$x10 + [device_width $l10 $nf10] / 2}]
via1 $n2_x [expr {$y10 + $w10 + 0.45}]
R metal2 [expr {$n2_x - 0.25}] [expr {$y10 + $w10 + 0.2}] [expr {$n2_x + 0.25}] $top_edge

# trunks
set bottom_edge [expr {$py0 - 1.0}]
R metal2 [expr {$out_trunk - 0.5}] $bottom_edge [expr {$out_trunk + 0.5}] [expr {$drain_y + 0.5}]
R metal2 [expr {$ibias_trunk - 0.25}] $bottom_edge [expr {$ibias_trunk + 0.25}] \
    [expr {($rows - 1) * $row_pitch + $w9 + 0.7}]

# Every port out on metal3 at the top edge. The out trunk runs on up past
# M10, and each supply, which carries the stage's current, rises through two
# via stacks from its ring's top rail.
R metal2 [expr {$out_trunk - 0.5}] [expr {$drain_y + 0.5}] [expr {$out_trunk + 0.5}] $top_edge
set riser(out) $out_trunk
set riser(n2) $n2_x
set riser(ibias) $ibias_trunk
set riser(vdd) [expr {($n2_x + $out_trunk) / 2.0}]
set riser(vss) [expr {$px0 + 3.0}]
foreach y [list [expr {$top_edge - 1.1}] [expr {$top_edge - 0.5}]] {
    port_riser $riser(out) $y $top_edge
}
port_riser $riser(n2) [expr {$top_edge - 0.5}] $top_edge
port_riser $riser(ibias) [expr {($rows - 1) * $row_pitch + $w9 + 0.45}] $top_edge
foreach port {vdd vss} rail_y [list [expr {$ny1 + 0.5}] [expr {$py1 + 0.5}]] {
    foreach offset {-0.3 0.3} {
        port_riser [expr {$riser($port) + $offset}] $rail_y $top_edge metal1
    }
    R metal3 [expr {$riser($port) - 0.55}] [expr {$rail_y - 0.25}] [expr {$riser($port) + 0.55}] $top_edge
}

set number 1
foreach port {out n2 ibias vdd vss} {
    port_label $port metal3 $riser($port) [expr {$top_edge - 0.25}] $number
    incr number
}

finish_cell second_stage
quit -noprompt
