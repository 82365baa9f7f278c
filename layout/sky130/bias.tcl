# Drawn by script: writes bias.mag (run by make layout)
source [file join [file dirname [info script]] draw_lib.tcl]
start_cell bias

set devices [cell_devices bias]
foreach device {MR MRP MPR} {
    foreach field {model finger_width fingers length} {
        set size($device,$field) [size_of $devices $device $field]
    }
}

set side_gap 0.5
set bottom_gap 0.3
set top_gap 0.9
set device_gap 1.0

# NMOS row, tops aligned so that one gate bar serves both
set n_top [expr {max($size(MR,finger_width), $size(MRP,finger_width))}]
set x(MR) 0.0
set x(MRP) [expr {[device_width $size(MR,length) $size(MR,fingers)] + $device_gap}]
foreach device {MR MRP} {
    set y($device) [expr {$n_top - $size($device,finger_width)}]
    set right($device) [expr {$x($device) + [device_width $size($device,length) $size($device,fingers)]}]
    device $size($device,model) $x($device) $y($device) \
        w $size($device,finger_width) l $size($device,length) nf $size($device,fingers)
}
set pring [list [expr {-$side_gap}] [expr {-$bottom_gap}] \
    [expr {$right(MRP) + $side_gap}] [expr {$n_top + $top_gap}]]
set pstrap [expr {[lindex $pring 1] - 0.5}]

# reference diode and the branch gate: ibias
full_bar $x(MR) $right(MRP) $n_top
strips_up $x(MR) $y(MR) $size(MR,finger_width) $size(MR,length) $size(MR,fingers) 1
foreach device {MR MRP} {
    strips_down $x($device) $y($device) $size($device,length) $size($device,fingers) 0 $pstrap
}

# PMOS diode to the right, in its own n-well
set x(MPR) [expr {[lindex $pring 2] + 4.0}]
set y(MPR) [expr {$n_top - $size(MPR,finger_width)}]
set right(MPR) [expr {$x(MPR) + [device_width $size(MPR,length) $size(MPR,fingers)]}]
device $size(MPR,model) $x(MPR) $y(MPR) \
    w $size(MPR,finger_width) l $size(MPR,length) nf $size(MPR,fingers)
set nring [list [expr {$x(MPR) - $side_gap}] [expr {$y(MPR) - $bottom_gap}] \
    [expr {$right(MPR) + $side_gap}] [expr {$n_top + $top_gap}]]
full_bar $x(MPR) $right(MPR) $n_top
strips_up $x(MPR) $y(MPR) $size(MPR,finger_width) $size(MPR,length) $size(MPR,fingers) 1
strips_down $x(MPR) $y(MPR) $size(MPR,length) $size(MPR,fingers) 0 [expr {[lindex $nring 1] - 0.5}]

# vbp: drains of MRP and MPR on one metal2 track, inside both diffusions
set vbp_y [expr {$n_top - min($size(MRP,finger_width), $size(MPR,finger_width)) / 2.0}]
foreach device {MRP MPR} {
    for {set i 1} {$i <= $size($device,fingers)} {incr i 2} {
        via1 [strip_x $x($device) $size($device,length) $i] $vbp_y
    }
}

# rings, and ports out past them on metal2
tap_ring mvpsubdiff mvpsubdiffcont {*}$pring
tap_ring mvnsubdiff mvnsubdiffcont {*}$nring
R nwell [expr {[lindex $nring 0] - 1.5}] [expr {[lindex $nring 1] - 1.5}] \
    [expr {[lindex $nring 2] + 1.5}] [expr {[lindex $nring 3] + 1.5}]

set left_edge [expr {[lindex $pring 0] - 2.0}]
set right_edge [expr {[lindex $nring 2] + 2.5}]
set ibias_y [expr {$n_top + 0.45}]
via1 [expr {$x(MR) + 0.6}] $ibias_y
R metal2 $left_edge [expr {$ibias_y - 0.25}] [expr {$x(MR) + 0.76}] [expr {$ibias_y + 0.25}]
R metal2 [expr {[strip_x $x(MRP) $size(MRP,length) 1] - 0.25}] [expr {$vbp_y - 0.25}] $right_edge [expr {$vbp_y + 0.25}]

# every port out on metal3 at the top edge, the supplies from the rings' top straps
set top_edge [expr {[lindex $nring 3] + 1.5}]
set riser(ibias) [expr {$left_edge + 0.5}]
set riser(vbp) [expr {$right_edge - 0.6}]
set riser(vdd) [expr {([lindex $nring 0] + [lindex $nring 2]) / 2}]
set riser(vss) [expr {([lindex $pring 0] + [lindex $pring 2]) / 2}]
port_riser $riser(ibias) $ibias_y $top_edge
port_riser $riser(vbp) $vbp_y $top_edge
port_riser $riser(vdd) [expr {[lindex $nring 3] + 0.7}] $top_edge metal1
port_riser $riser(vss) [expr {[lindex $pring 3] + 0.7}] $top_edge metal1

set number 1
foreach port {ibias vbp vdd vss} {
    port_label $port metal3 $riser($port) [expr {$top_edge - 0.25}] $number
    incr number
}

finish_cell bias
quit -noprompt
