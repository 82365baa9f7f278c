# Drawn by script: writes input_pair.mag (run by make layout)
# M1 (A) and M2 (B) as a common-centroid array, ABBA over BAAB, with a shorted
# dummy unit at both ends of each row, the tail source MB below and a
# substrate guard ring that the dummies are strapped to.
source [file join [file dirname [info script]] draw_lib.tcl]
start_cell input_pair

set nfet sky130_fd_pr__nfet_g5v0d10v5

# unit of the pair: 4 fingers of 5 um by 2.5 um, four units per device
set w 5; set l 2.5; set nf 4
set unit_width [device_width $l $nf]
set unit_pitch [expr {$unit_width + 1.0}]
set row_width [expr {5 * $unit_pitch + $unit_width}]
set rows {{0 D A B B A D} {9.0 D B A A B D}}

# bus heights inside a row
array set bus {tail 0.85 d1 2.35 d2 3.85 inp 6.45 inn 7.45}
array set drain_of {A d1 B d2}
array set gate_of {A inp B inn}

# vertical metal3 trunks
set trunk(tail) -1.0
set trunk(d1) -2.0
set trunk(d2) -3.0
set trunk(inp) [expr {$row_width + 1.0}]
set trunk(inn) [expr {$row_width + 2.0}]

# tail source MB, 8 fingers of 5 um by 2 um
set mb_l 2; set mb_nf 8
set mb_width [device_width $mb_l $mb_nf]
set mb_x [expr {($row_width - $mb_width) / 2}]
set mb_y -8.0

# guard ring, inner edge
set ring_x0 -4.5
set ring_x1 [expr {$row_width + 3.0}]
set ring_y0 [expr {$mb_y - 1.5}]
set ring_y1 [expr {[lindex $rows 1 0] + 8.2}]

# rows of the pair
foreach row $rows {
    set y [lindex $row 0]
    set k 0
    foreach unit [lrange $row 1 end] {
        set x [expr {$k * $unit_pitch}]
        if {$unit eq "D"} {
            shorted_dummy $nfet $x $y $w $l $nf
            # strap to the ring
            if {$k == 0} {
                R metal1 [expr {$ring_x0 - 0.5}] [expr {$y + 4.5}] [expr {[strip_x $x $l 0] + 0.115}] [expr {$y + 4.9}]
            } else {
                R metal1 [expr {[strip_x $x $l $nf] - 0.115}] [expr {$y + 4.5}] [expr {$ring_x1 + 0.5}] [expr {$y + 4.9}]
            }
        } else {
            device $nfet $x $y w $w l $l nf $nf
            for {set i 0} {$i <= $nf} {incr i} {
                if {$i % 2 == 0} {
                    via1 [strip_x $x $l $i] [expr {$y + $bus(tail)}]
                } else {
                    via1 [strip_x $x $l $i] [expr {$y + $bus($drain_of($unit))}]
                }
            }
            gate_bar $x $y $w $l $nf
            set xc [expr {$x + $unit_width / 2}]
            set top [expr {$y + $bus($gate_of($unit))}]
            R metal1 [expr {$xc - 0.16}] [expr {$y + $w + 0.29}] [expr {$xc + 0.16}] [expr {$top + 0.16}]
            via1 $xc $top
        }
        incr k
    }

    # metal2 buses of the row
    foreach net {tail d1 d2} {
        set yb [expr {$y + $bus($net)}]
        R metal2 [expr {$trunk($net) - 0.25}] [expr {$yb - 0.25}] $row_width [expr {$yb + 0.25}]
        via2 $trunk($net) $yb
    }
    foreach net {inp inn} {
        set yb [expr {$y + $bus($net)}]
        R metal2 0 [expr {$yb - 0.25}] [expr {$trunk($net) + 0.25}] [expr {$yb + 0.25}]
        via2 $trunk($net) $yb
    }
}

# tail source
device $nfet $mb_x $mb_y w $w l $mb_l nf $mb_nf
set mb_tail [expr {$mb_y + 2.5}]
for {set i 0} {$i <= $mb_nf} {incr i} {
    set x [strip_x $mb_x $mb_l $i]
    if {$i % 2 == 0} {
        R metal1 [expr {$x - 0.115}] [expr {$ring_y0 - 0.5}] [expr {$x + 0.115}] [expr {$mb_y + 0.5}]
    } else {
        via1 $x $mb_tail
    }
}
R metal2 [expr {$trunk(tail) - 0.25}] [expr {$mb_tail - 0.25}] [strip_x $mb_x $mb_l [expr {$mb_nf - 1}]] [expr {$mb_tail + 0.25}]
via2 $trunk(tail) $mb_tail
gate_bar $mb_x $mb_y $w $mb_l $mb_nf
set vbn_y [expr {$mb_y + $w + 0.45}]
via1 [expr {$mb_x + 1.0}] $vbn_y
R metal2 [expr {$ring_x0 - 1.5}] [expr {$vbn_y - 0.25}] [expr {$mb_x + 1.16}] [expr {$vbn_y + 0.25}]

# trunks, out through the top of the ring
set trunk_top [expr {$ring_y1 + 1.5}]
foreach net {tail d1 d2 inp inn} {
    set bottom [expr {$net eq "tail" ? $mb_tail : $bus($net)}]
    R metal3 [expr {$trunk($net) - 0.25}] [expr {$bottom - 0.25}] [expr {$trunk($net) + 0.25}] $trunk_top
}

tap_ring mvpsubdiff mvpsubdiffcont $ring_x0 $ring_y0 $ring_x1 $ring_y1

# ports
set n 1
foreach net {d1 d2 inp inn tail} {
    port_label $net metal3 $trunk($net) [expr {$trunk_top - 0.3}] $n
    incr n
}
port_label vbn metal2 [expr {$ring_x0 - 1.3}] $vbn_y $n
port_label vss metal1 [expr {$row_width / 2}] [expr {$ring_y0 - 0.7}] [incr n]

finish_cell input_pair
quit -noprompt
