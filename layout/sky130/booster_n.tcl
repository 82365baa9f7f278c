# Drawn by script: writes booster_n.mag (run by make layout)
# NMOS booster MGB with its level-shifter diode MLS in a substrate guard ring,
# and the PMOS sources MPL (booster load) and MPS (shifter current) in an n-well
# with its own ring. MPL and MPS are fingers of one size, 5 to 1.
source [file join [file dirname [info script]] draw_lib.tcl]
start_cell booster_n

set nfet sky130_fd_pr__nfet_g5v0d10v5
set pfet sky130_fd_pr__pfet_g5v0d10v5

# NMOS row
set mgb_x 0.0;  set mgb_l 3; set mgb_nf 1; set nw 5
set mls_x 5.0;  set mls_l 1; set mls_nf 4
device $nfet $mgb_x 0 w $nw l $mgb_l nf $mgb_nf
device $nfet $mls_x 0 w $nw l $mls_l nf $mls_nf

# PMOS row
set py 12.0; set pw 2; set pl 2
set mpl_x 0.0;  set mpl_nf 5
set mps_x 13.0; set mps_nf 1
device $pfet $mpl_x $py w $pw l $pl nf $mpl_nf
device $pfet $mps_x $py w $pw l $pl nf $mps_nf

# trunks and tracks
set out_x 3.9
set gate_x [strip_x $mps_x $pl 1]
set y_tail 1.0; set y_node 1.0; set y_out 2.5
set y_vdd [expr {$py + 0.5}]; set y_pout [expr {$py + 1.6}]
set y_gate [expr {$nw + 0.45}]
set y_vbp [expr {$py + $pw + 0.45}]

# rings: substrate around the NMOS row, n-tap inside the n-well around the PMOS row
set pring {-1.5 -1.5 16.5 6.5}
set nring [list -1.5 10.0 16.5 [expr {$py + $pw + 1.5}]]

# booster gate: both gate contacts and the diode's drains on one metal1 bar
R metal1 [expr {$mgb_x + 0.31}] [expr {$nw + 0.29}] [expr {$gate_x + 0.16}] [expr {$nw + 0.61}]
for {set i 1} {$i <= $mls_nf} {incr i 2} {
    set x [strip_x $mls_x $mls_l $i]
    R metal1 [expr {$x - 0.115}] [expr {$nw}] [expr {$x + 0.115}] [expr {$nw + 0.4}]
}
via1 $gate_x $y_gate
via2 $gate_x $y_gate

# diode sources: protected node, out to the right
for {set i 0} {$i <= $mls_nf} {incr i 2} {
    via1 [strip_x $mls_x $mls_l $i] $y_node
}
R metal2 [strip_x $mls_x $mls_l 0] [expr {$y_node - 0.25}] [expr {[lindex $pring 2] + 2.0}] [expr {$y_node + 0.25}]

# booster source: tail, out to the left
via1 [strip_x $mgb_x $mgb_l 0] $y_tail
R metal2 [expr {[lindex $pring 0] - 2.0}] [expr {$y_tail - 0.25}] [strip_x $mgb_x $mgb_l 0] [expr {$y_tail + 0.25}]

# booster drain to the out trunk
via1 [strip_x $mgb_x $mgb_l 1] $y_out
R metal2 [strip_x $mgb_x $mgb_l 1] [expr {$y_out - 0.25}] [expr {$out_x + 0.2}] [expr {$y_out + 0.25}]
via2 $out_x $y_out

# PMOS sources to vdd, drains of MPL to out, drain of MPS to the gate trunk
for {set i 0} {$i <= $mpl_nf} {incr i} {
    set x [strip_x $mpl_x $pl $i]
    if {$i % 2 == 0} { via1 $x $y_vdd } else { via1 $x $y_pout }
}
via1 [strip_x $mps_x $pl 0] $y_vdd
via1 $gate_x $y_pout
via2 $gate_x $y_pout
set vdd_tap [expr {[lindex $nring 0] - 0.7}]
R metal2 [expr {$vdd_tap - 0.16}] [expr {$y_vdd - 0.25}] [expr {[strip_x $mps_x $pl 0] + 0.16}] [expr {$y_vdd + 0.25}]
via1 $vdd_tap $y_vdd
R metal2 [expr {[strip_x $mpl_x $pl 1] - 0.16}] [expr {$y_pout - 0.25}] [expr {[strip_x $mpl_x $pl [expr {$mpl_nf}]] + 0.16}] [expr {$y_pout + 0.25}]
via2 $out_x $y_pout

# PMOS gates: vbp, out to the left
R metal1 [expr {$mpl_x + 0.03}] [expr {$py + $pw + 0.29}] [expr {$mps_x + [device_width $pl $mps_nf] - 0.31}] [expr {$py + $pw + 0.61}]
via1 [expr {$mpl_x + 0.6}] $y_vbp
R metal2 [expr {[lindex $nring 0] - 2.0}] [expr {$y_vbp - 0.25}] [expr {$mpl_x + 0.76}] [expr {$y_vbp + 0.25}]

# metal3 trunks
R metal3 [expr {$out_x - 0.25}] [expr {$y_out - 0.25}] [expr {$out_x + 0.25}] [expr {$y_pout + 0.25}]
R metal3 [expr {$gate_x - 0.25}] [expr {$y_gate - 0.25}] [expr {$gate_x + 0.25}] [expr {$y_pout + 0.25}]

tap_ring mvpsubdiff mvpsubdiffcont {*}$pring
tap_ring mvnsubdiff mvnsubdiffcont {*}$nring
R nwell [expr {[lindex $nring 0] - 1.5}] [expr {[lindex $nring 1] - 1.5}] \
    [expr {[lindex $nring 2] + 1.5}] [expr {[lindex $nring 3] + 1.5}]

# ports
port_label out metal3 $out_x 8.0 1
port_label gate metal3 $gate_x 8.0 2
port_label node metal2 [expr {[lindex $pring 2] + 1.8}] $y_node 3
port_label tail metal2 [expr {[lindex $pring 0] - 1.8}] $y_tail 4
port_label vbp metal2 [expr {[lindex $nring 0] - 1.8}] $y_vbp 5
port_label vdd metal1 7.0 [expr {[lindex $nring 3] + 0.7}] 6
port_label vss metal1 7.0 [expr {[lindex $pring 1] - 0.7}] 7

finish_cell booster_n
quit -noprompt
