# PMOS booster with its level shifter, placed twice by the tile
source [file join [file dirname [info script]] draw_lib.tcl]
start_cell booster_p

# devices in the table's order
set parts {booster shifter load sink}
# fingers of 1.4 um at least hold two metal2 tracks
set devices [cell_parts booster_p $parts {p p n n} 1.4]

# spacings
set clearance 0.5
set gap 1.0
set well_space 0.6
set well_margin 0.5

# The vdd well and the node well sit at different potentials, and a well
# holding 5 V devices must keep 2 um from any other well (nwell.8).
set wells_apart 2.0

# upper row across, vdd well then node well
set vdd_left [expr {$well_margin + 1.0}]
set vdd_right [expr {$vdd_left + 2 * $clearance + $width(booster)}]
set vdd_well_right [expr {$vdd_right + 1.0 + $well_margin}]
set node_well_left [expr {$vdd_well_right + $wells_apart}]
set node_left [expr {$node_well_left + $well_margin + 1.0}]
set x(booster) [expr {$vdd_left + $clearance}]
set x(shifter) [expr {$node_left + $clearance}]

# lower row across, sink under the diode
set x(load) [expr {1.0 + $clearance}]
set x(sink) [expr {max($x(load) + $width(load) + $gap, $x(shifter))}]
set edge_right [expr {max($x(shifter) + $width(shifter) + $clearance + 1.0 + $well_margin,
                          $x(sink) + $width(sink) + $clearance + 1.0)}]
set node_right [expr {$edge_right - $well_margin - 1.0}]

# rows up, tops aligned
set lower_top [expr {max($w(load), $w(sink))}]
foreach part {load sink} { set y($part) [expr {$lower_top - $w($part)}] }
set p_ring [list 1.0 [expr {-$clearance}] [expr {$edge_right - 1.0}] [expr {$lower_top + 0.61 + $clearance}]]
set ring_bottom [expr {[lindex $p_ring 3] + 1.0 + $well_space + $well_margin + 1.0}]
set upper_base [expr {$ring_bottom + $clearance}]
set upper_top [expr {max($w(booster), $w(shifter))}]
foreach part {booster shifter} { set y($part) [expr {$upper_base + $upper_top - $w($part)}] }
set ring_top [expr {$upper_base + $upper_top + 0.61 + $clearance}]
set vdd_ring [list $vdd_left $ring_bottom $vdd_right $ring_top]
set node_ring [list $node_left $ring_bottom $node_right $ring_top]
set well_bottom [expr {$ring_bottom - 1.0 - $well_margin}]
set edge_top [expr {$ring_top + 1.0 + $well_margin}]

foreach part $parts {
    device $model($part) $x($part) $y($part) w $w($part) l $l($part) nf $nf($part)
}

# sources down to the rings
set p_strap [expr {[lindex $p_ring 1] - 0.7}]
strips_down $x(load) $y(load) $l(load) $nf(load) 0 $p_strap
strips_down $x(sink) $y(sink) $l(sink) $nf(sink) 0 $p_strap
set n_strap [expr {$ring_bottom - 0.7}]
strips_down $x(booster) $y(booster) $l(booster) $nf(booster) 0 $n_strap
strips_down $x(shifter) $y(shifter) $l(shifter) $nf(shifter) 0 $n_strap

# booster gate
gate_bar $x(booster) $y(booster) $w(booster) $l(booster) $nf(booster)
set gate_x [expr {$x(booster) + $width(booster) / 2.0}]
set gate_y [expr {$y(booster) + $w(booster) + 0.45}]
via1 $gate_x $gate_y
via2 $gate_x $gate_y
wire3 $gate_x $gate_y $edge_top

# out tracks and trunk
set out_x [strip_x $x(booster) $l(booster) [last_strip $nf(booster) 1]]
set out_low [track_high $y(load) $w(load)]
strip_vias $x(load) $l(load) $nf(load) 1 $out_low
wire2 [strip_x $x(load) $l(load) 1] [expr {max($out_x, [strip_x $x(load) $l(load) [last_strip $nf(load) 1]])}] $out_low
via2 $out_x $out_low
set out_high [track_high $y(booster) $w(booster)]
strip_vias $x(booster) $l(booster) $nf(booster) 1 $out_high
wire2 [strip_x $x(booster) $l(booster) 1] $out_x $out_high
via2 $out_x $out_high
wire3 $out_x $out_low $edge_top

# The shift trunk rises from the sink's drain straight onto the diode's bar
# when the bar lies above it, else it meets the bar through a metal2 jog.
diode_bar $x(shifter) $y(shifter) $w(shifter) $l(shifter) $nf(shifter)
lassign [shift_trunk sink shifter] shift_x shift_y bar_y
wire3 $shift_x $shift_y $edge_top

# ibias bar
gate_bar $x(load) $y(load) $w(load) $l(load) $nf(load)
gate_bar $x(sink) $y(sink) $w(sink) $l(sink) $nf(sink)
set ibias_y [expr {$lower_top + 0.45}]
set ibias_x [expr {$x(sink) + $width(sink) - 0.47}]
R metal1 [expr {$x(load) + 0.31}] [expr {$ibias_y - 0.16}] [expr {$x(sink) + 0.5}] [expr {$ibias_y + 0.16}]
via1 $ibias_x $ibias_y
wire2 $ibias_x $edge_right $ibias_y

# node from its ring
set node_x [expr {$node_right + 0.7}]
set node_y [expr {($ring_bottom + $ring_top) / 2.0}]
via1 $node_x $node_y
wire2 $node_x $edge_right $node_y

# rings and wells
tap_ring mvpsubdiff mvpsubdiffcont {*}$p_ring
tap_ring mvnsubdiff mvnsubdiffcont {*}$vdd_ring
tap_ring mvnsubdiff mvnsubdiffcont {*}$node_ring
R nwell 0 $well_bottom $vdd_well_right $edge_top
R nwell $node_well_left $well_bottom $edge_right $edge_top

# every port out on metal3 at the top edge: node from its ring strap, vdd
# from the top strap of the vdd ring and vss from the top strap of the
# substrate ring, in the gap between the shift and node risers
set riser(out) $out_x
set riser(gate) $gate_x
set riser(shift) $shift_x
set riser(node) $node_x
set riser(ibias) [expr {($shift_x + $node_x) / 2.0 - 1.0}]
set riser(vdd) [expr {$vdd_left - 0.3}]
set riser(vss) [expr {($shift_x + $node_x) / 2.0 + 1.0}]
port_riser $riser(node) $node_y $edge_top
port_riser $riser(ibias) $ibias_y $edge_top
port_riser $riser(vdd) [expr {$ring_top + 0.7}] $edge_top metal1
port_riser $riser(vss) [expr {[lindex $p_ring 3] + 0.7}] $edge_top metal1

# Gate and shift stay apart in the cell, so that the tile's wire between them
# belongs to one placement alone.
set number 1
foreach port {out gate shift node ibias vdd vss} {
    port_label $port metal3 $riser($port) [expr {$edge_top - 0.25}] $number
    incr number
}

finish_cell booster_p
quit -noprompt
