# Shared drawing procedures for the sky130 leaf-cell scripts (Magic Tcl, units of um)

proc R {layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc pad {layer x y half} {
    R $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# metal1 to metal2
proc via1 {x y} {
    pad metal1 $x $y 0.16
    pad metal2 $x $y 0.16
    pad via1 $x $y 0.13
}

# metal2 to metal3, with a metal3 pad large enough for its minimum area
proc via2 {x y} {
    pad metal2 $x $y 0.2
    pad metal3 $x $y 0.25
    pad via2 $x $y 0.14
}

# metal3 to metal4
proc via3 {x y} {
    pad metal3 $x $y 0.25
    pad metal4 $x $y 0.25
    pad via3 $x $y 0.16
}

# local interconnect to metal1
proc mcon {x y} {
    pad locali $x $y 0.15
    pad metal1 $x $y 0.15
    pad viali $x $y 0.085
}

# One kit transistor from the Magic generator, flattened into the cell. (x, y)
# is the lower-left corner of the NMOS frame: poly from y, diffusion from
# y + 0.13, first strip at x. The PMOS generator draws its own n-well around
# the device, which shifts its frame by 0.18 um.
proc device {type x y args} {
    global device_count
    incr device_count
    set name device$device_count
    if {[string match *pfet* $type]} {
        set x [expr {$x - 0.18}]
        set y [expr {$y - 0.18}]
    }
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::$type $name {*}$args guard 0 topc 1 botc 0
    flatten -doinplace $name
    select clear
}

# Geometry of a generator transistor with the gate contacts on top
proc pitch {l} { expr {$l + 0.29} }
proc strip_x {x l i} { expr {$x + $i * [pitch $l] + 0.145} }
proc device_width {l nf} { expr {$nf * [pitch $l] + 0.29} }

# Join the gate contacts of all fingers with a metal1 bar on top of the device
proc gate_bar {x y w l nf} {
    R metal1 [expr {$x + 0.31}] [expr {$y + $w + 0.29}] \
        [expr {$x + [device_width $l $nf] - 0.31}] [expr {$y + $w + 0.61}]
}

# Shorted dummy at a row's end: one kit transistor, flattened into the cell,
# with gate, drain and source on one metal1 net that the caller straps to its
# substrate tap. Same frame as device.
proc shorted_dummy {type x y w l nf} {
    device $type $x $y w $w l $l nf $nf
    gate_bar $x $y $w $l $nf
    for {set i 0} {$i <= $nf} {incr i} {
        set xs [strip_x $x $l $i]
        R metal1 [expr {$xs - 0.115}] [expr {$y + $w + 0.1}] [expr {$xs + 0.115}] [expr {$y + $w + 0.45}]
    }
    R metal1 [expr {$x + 0.03}] [expr {$y + $w + 0.29}] \
        [expr {$x + [device_width $l $nf] - 0.03}] [expr {$y + $w + 0.61}]
}

# Tap ring of width 1 um with its inner edge on the box given; the contact row
# runs on the inner side and the metal1 strap on the outer side
proc tap_ring {diff contact x0 y0 x1 y1} {
    set X0 [expr {$x0 - 1.0}]; set Y0 [expr {$y0 - 1.0}]
    set X1 [expr {$x1 + 1.0}]; set Y1 [expr {$y1 + 1.0}]
    foreach {a b c d} [list $X0 $Y0 $X1 $y0  $X0 $y1 $X1 $Y1  $X0 $Y0 $x0 $Y1  $x1 $Y0 $X1 $Y1] {
        R $diff $a $b $c $d
        R locali [expr {$a + 0.1}] [expr {$b + 0.1}] [expr {$c - 0.1}] [expr {$d - 0.1}]
    }
    # contact rows, inner side
    R $contact [expr {$x0 - 0.42}] [expr {$y0 - 0.42}] [expr {$x1 + 0.42}] [expr {$y0 - 0.25}]
    R $contact [expr {$x0 - 0.42}] [expr {$y1 + 0.25}] [expr {$x1 + 0.42}] [expr {$y1 + 0.42}]
    R $contact [expr {$x0 - 0.42}] [expr {$y0 - 0.42}] [expr {$x0 - 0.25}] [expr {$y1 + 0.42}]
    R $contact [expr {$x1 + 0.25}] [expr {$y0 - 0.42}] [expr {$x1 + 0.42}] [expr {$y1 + 0.42}]
    # metal1 strap, outer side
    R metal1 [expr {$X0 + 0.1}] [expr {$Y0 + 0.1}] [expr {$X1 - 0.1}] [expr {$Y0 + 0.5}]
    R metal1 [expr {$X0 + 0.1}] [expr {$Y1 - 0.5}] [expr {$X1 - 0.1}] [expr {$Y1 - 0.1}]
    R metal1 [expr {$X0 + 0.1}] [expr {$Y0 + 0.1}] [expr {$X0 + 0.5}] [expr {$Y1 - 0.1}]
    R metal1 [expr {$X1 - 0.5}] [expr {$Y0 + 0.1}] [expr {$X1 - 0.1}] [expr {$Y1 - 0.1}]
    R viali [expr {$X0 + 0.2}] [expr {$Y0 + 0.2}] [expr {$X1 - 0.2}] [expr {$Y0 + 0.37}]
    R viali [expr {$X0 + 0.2}] [expr {$Y1 - 0.37}] [expr {$X1 - 0.2}] [expr {$Y1 - 0.2}]
    R viali [expr {$X0 + 0.2}] [expr {$Y0 + 0.2}] [expr {$X0 + 0.37}] [expr {$Y1 - 0.2}]
    R viali [expr {$X1 - 0.37}] [expr {$Y0 + 0.2}] [expr {$X1 - 0.2}] [expr {$Y1 - 0.2}]
}

proc port_label {name layer x y number} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make $number
}

proc drc_report {} {
    drc style drc(full)
    select top cell
    drc check
    drc catchup
    set count 0
    foreach {why boxes} [drc listall why] {
        puts "DRC: $why ([llength $boxes]) at [lindex $boxes 0]"
        incr count [llength $boxes]
    }
    puts "DRC errors: $count"
}

proc start_cell {name} {
    global device_count
    set device_count 0
    file delete -force $name.mag
    load $name
    drc off
    snap internal
}

# Every cell is saved with the same fixed timestamp (2026-12-24 00:00 UTC), so
# that a rebuild is byte-equal to the committed .mag and a parent's use lines
# carry the same value
set cell_timestamp 1798070400

proc finish_cell {name} {
    select top cell
    cellname timestamp $name $::cell_timestamp
    save $name
    # Magic's own DRC for the developer, after the save, so that the saved
    # cell does not depend on whether it ran
    if {[info exists ::env(DRAW_DRC)]} { drc_report }
}
