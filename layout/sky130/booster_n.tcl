# NMOS booster with its level shifter, placed twice by the tile
source [file join [file dirname [info script]] draw_lib.tcl]
start_cell booster_n

# devices in the table's order
set parts {booster shifter load source}
# fingers of 1.4 um at least hold two metal2 tracks
set devices [cell_parts booster_n $parts {n n p p} 1.4]

# spacings
set clearance 0.5
set gap 1.0
set well_space 0.6
set well_margin 0.5

# upper row across, booster ring then n-well
set booster_left 1.0
set booster_right [expr {$booster_left + 2 * $clearance + $width(booster)}]
set well_left [expr {$booster_right + 1.0 + $well_space}]
set x(booster) [expr {$booster_left + $clearance}]
set x(load) [expr {$well_left + $well_margin + 1.0 + $clearance}]
set x(source) [expr {$x(load) + $width(load) + $gap}]
set well_right [expr {$x(source) + $width(source) + $clearance + 1.0 + $well_margin}]

# lower row, diode right-aligned
set edge_right [expr {max($well_right, 2 * (1.0 + $clearance) + $width(shifter))}]
set well_right $edge_right
set x(shifter) [expr {$edge_right - 1.0 - $clearance - $width(shifter)}]
set y(shifter) 0.0
set shifter_ring [list 1.0 [expr {-$clearance}] [expr {$edge_right - 1.0}] [expr {$w(shifter) + 0.61 + $clearance}]]
set lower_top [expr {[lindex $shifter_ring 3] + 1.0}]

# upper row up, tops aligned
set upper_top [expr {max($w(booster), $w(load), $w(source))}]
set n_ring_bottom [expr {$lower_top + $well_space + $well_margin + 1.0}]
set upper_base [expr {$n_ring_bottom + $clearance}]
foreach part {booster load source} { set y($part) [expr {$upper_base + $upper_top - $w($part)}] }
set n_ring_top [expr {$upper_base + $upper_top + 0.61 + $clearance}]
set n_ring [list [expr {$well_left + $well_margin + 1.0}] $n_ring_bottom \
    [expr {$well_right - $well_margin - 1.0}] $n_ring_top]
set booster_ring [list $booster_left [expr {$lower_top + 1.0}] $booster_right $n_ring_top]
set edge_top [expr {$n_ring_top + 1.0 + $well_margin}]

foreach part $parts {
    device $model($part) $x($part) $y($part) w $w($part) l $l($part) nf $nf($part)
}

# diode sources to node
diode_bar $x(shifter) $y(shifter) $w(shifter) $l(shifter) $nf(shifter)
set node_y [track_low $y(shifter)]
strip_vias $x(shifter) $l(shifter) $nf(shifter) 0 $node_y
wire2 0 [strip_x $x(shifter) $l(shifter) [last_strip $nf(shifter) 0]] $node_y

# booster tail and gate
gate_bar $x(booster) $y(booster) $w(booster) $l(booster) $nf(booster)
set tail_y [track_low $y(booster)]
strip_vias $x(booster) $l(booster) $nf(booster) 0 $tail_y
wire2 0 [strip_x $x(booster) $l(booster) [last_strip $nf(booster) 0]] $tail_y
set gate_x [expr {$x(booster) + $width(booster) / 2.0}]
set gate_y [expr {$y(booster) + $w(booster) + 0.45}]
via1 $gate_x $gate_y
via2 $gate_x $gate_y
wire3 $gate_x $gate_y $edge_top

# out track and trunk
set out_y [track_high $y(load) $w(load)]
strip_vias $x(booster) $l(booster) $nf(booster) 1 $out_y
strip_vias $x(load) $l(load) $nf(load) 1 $out_y
wire2 [strip_x $x(booster) $l(booster) 1] [strip_x $x(load) $l(load) [last_strip $nf(load) 1]] $out_y
set out_x [strip_x $x(load) $l(load) 1]
via2 $out_x $out_y
wire3 $out_x $out_y $edge_top

# PMOS sources down to the n-ring
set strap [expr {$n_ring_bottom - 0.7}]
strips_down $x(load) $y(load) $l(load) $nf(load) 0 $strap
strips_down $x(source) $y(source) $l(source) $nf(source) 0 $strap

# The shift trunk drops from the source's drain straight onto the diode's bar
# when the bar lies below it, else it meets the bar through a metal2 jog.
lassign [shift_trunk source shifter] shift_x shift_y bar_y
wire3 $shift_x $bar_y $edge_top

# vbp bar
gate_bar $x(load) $y(load) $w(load) $l(load) $nf(load)
gate_bar $x(source) $y(source) $w(source) $l(source) $nf(source)
set vbp_y [expr {$upper_base + $upper_top + 0.45}]
set vbp_x [expr {$x(source) + $width(source) - 0.47}]
R metal1 [expr {$x(load) + 0.31}] [expr {$vbp_y - 0.16}] [expr {$x(source) + 0.5}] [expr {$vbp_y + 0.16}]
via1 $vbp_x $vbp_y
wire2 $vbp_x $edge_right $vbp_y

# rings and well
tap_ring mvpsubdiff mvpsubdiffcont {*}$shifter_ring
tap_ring mvpsubdiff mvpsubdiffcont {*}$booster_ring
R metal1 0.1 [expr {$lower_top - 0.5}] [expr {$booster_right + 0.9}] [expr {$lower_top + 0.5}]
tap_ring mvnsubdiff mvnsubdiffcont {*}$n_ring
R nwell $well_left [expr {$n_ring_bottom - 1.0 - $well_margin}] $well_right $edge_top

# every port out on metal3 at the top edge, the supplies from the top straps
set strap_y [expr {$n_ring_top + 0.7}]
set riser(out) $out_x
set riser(gate) $gate_x
set riser(shift) $shift_x
set riser(node) 0.4
set riser(tail) 1.2
set riser(vbp) [expr {$edge_right - 0.6}]
set riser(vdd) [expr {([lindex $n_ring 0] + [lindex $n_ring 2]) / 2.0}]
set riser(vss) [expr {$booster_right - 0.4}]
port_riser $riser(node) $node_y $edge_top
port_riser $riser(tail) $tail_y $edge_top
port_riser $riser(vbp) $vbp_y $edge_top
port_riser $riser(vdd) $strap_y $edge_top metal1
port_riser $riser(vss) $strap_y $edge_top metal1

# Gate and shift stay apart in the cell, so that the tile's wire between them
# belongs to one placement alone.
set number 1
foreach port {out gate shift node tail vbp vdd vss} {
    port_label $port metal3 $riser($port) [expr {$edge_top - 0.25}] $number
    incr number
}

finish_cell booster_n
quit -noprompt
