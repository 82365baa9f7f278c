# Drawn by script: writes dummy_n.mag, the end dummy of the input-pair rows (run by make layout)
source [file join [file dirname [info script]] draw_lib.tcl]
start_cell dummy_n

set w 5; set l 2.5; set nf 4
device sky130_fd_pr__nfet_g5v0d10v5 0 0 w $w l $l nf $nf

# gate, drain and source all on one metal1 net
gate_bar 0 0 $w $l $nf
for {set i 0} {$i <= $nf} {incr i} {
    set x [strip_x 0 $l $i]
    R metal1 [expr {$x - 0.115}] [expr {$w + 0.1}] [expr {$x + 0.115}] [expr {$w + 0.45}]
}
R metal1 0.03 [expr {$w + 0.29}] [expr {[device_width $l $nf] - 0.03}] [expr {$w + 0.61}]
port_label vss metal1 [expr {[device_width $l $nf] / 2}] [expr {$w + 0.45}] 1

finish_cell dummy_n
quit -noprompt
