# Shared drawing procedures for the sky130 leaf-cell scripts (Magic Tcl, units of um)

# The cells' devices come from the committed sizes file and the topology
# table, read by the tool's own readers (sizer/netlist.tcl)
set repository [file normalize [file join [file dirname [info script]] .. ..]]
foreach part {errors kit topology netlist} {
    source [file join $repository sizer $part.tcl]
}

# Stops the script with a message that make layout prints; no .mag is saved
proc layout_error {cell message} {
    puts "layout error: $cell: $message"
    quit -noprompt
}

# The devices of one leaf cell at the sizes of design/sky130/boosted_opamp.sizes:
# {DEVICE {role model kit_device polarity finger_width fingers length} ...}
# for transistors and {DEVICE {role model side}} for a capacitor, the devices
# of the cell's first placement in the table's order. A sizes file that
# lacks a device of the cell, or sizes two placements apart, stops the script.
proc cell_devices {cell} {
    global repository
    set sizes_path [file join $repository design sky130 boosted_opamp.sizes]
    try {
        set kit [crubs::kit::load sky130]
        set table [crubs::topology::read [file join $repository sizer boosted_opamp.topology]]
        set sizes [crubs::netlist::read_sizes $sizes_path $kit]
        set drawn [crubs::netlist::leaf_sizes $kit $sizes $table $cell]
    } trap {CRUBS INPUT} {message} {
        layout_error $cell $message
    }
    return [dict get $drawn devices]
}

# Two devices drawn as one matched pattern: of the polarity given, sized
# alike, and each with a finger count that the pattern divides into parts
proc matched_pair {devices first second polarity parts pattern} {
    foreach device [list $first $second] {
        if {[size_of $devices $device polarity] ne $polarity} {
            layout_error $::cell_name "$device is not of polarity $polarity"
        }
        set fingers [size_of $devices $device fingers]
        if {$fingers % $parts != 0} {
            layout_error $::cell_name "$device has $fingers fingers, which do not divide into $pattern"
        }
    }
    foreach field {model finger_width length fingers} {
        if {[size_of $devices $first $field] != [size_of $devices $second $field]} {
            layout_error $::cell_name "$first and $second differ in $field ([size_of $devices $first $field] and [size_of $devices $second $field])"
        }
    }
}

# One field of one device of a cell, or a stop naming the device
proc size_of {devices device field} {
    if {![dict exists $devices $device $field]} {
        layout_error $::cell_name "no $field for $device in the cell's devices"
    }
    return [dict get $devices $device $field]
}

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

# Centre of finger i's gate in a generator transistor of frame (x, y)
proc gate_x {x l i} { expr {$x + $i * [pitch $l] + 0.29 + $l / 2.0} }
proc gate_y {y w} { expr {$y + 0.13 + $w / 2.0} }

# A mark on the comment layer at the centre of every gate of a device, with
# the device's name, so that an own check can tell the fingers of matched
# devices apart in the built .mag. The comment layer is neither extracted
# nor written to GDS, so the marks change no net and no check of the kit.
proc finger_marks {device x y w l nf} {
    for {set i 0} {$i < $nf} {incr i} {
        set xc [gate_x $x $l $i]
        set yc [gate_y $y $w]
        R comment [expr {$xc - 0.05}] [expr {$yc - 0.05}] [expr {$xc + 0.05}] [expr {$yc + 0.05}]
        box ${xc}um ${yc}um ${xc}um ${yc}um
        label $device c comment
    }
}

# Join the gate contacts of all fingers with a metal1 bar on top of the device
proc gate_bar {x y w l nf} {
    R metal1 [expr {$x + 0.31}] [expr {$y + $w + 0.29}] \
        [expr {$x + [device_width $l $nf] - 0.31}] [expr {$y + $w + 0.61}]
}

# Metal2 along x and metal3 along y
proc wire2 {x0 x1 y} {
    if {$x0 == $x1} return
    R metal2 [expr {min($x0, $x1)}] [expr {$y - 0.2}] [expr {max($x0, $x1)}] [expr {$y + 0.2}]
}
proc wire3 {x y0 y1} {
    R metal3 [expr {$x - 0.25}] [expr {min($y0, $y1) - 0.25}] [expr {$x + 0.25}] [expr {max($y0, $y1)}]
}

# Every other diffusion strip from first: a via1 on each, or metal1 down to
# a strap, or metal1 up to the gate bar
proc strip_vias {x l nf first y} {
    for {set i $first} {$i <= $nf} {incr i 2} { via1 [strip_x $x $l $i] $y }
}
proc strips_down {x y l nf first strap_y} {
    for {set i $first} {$i <= $nf} {incr i 2} {
        set xs [strip_x $x $l $i]
        R metal1 [expr {$xs - 0.115}] $strap_y [expr {$xs + 0.115}] [expr {$y + 0.5}]
    }
}
proc strips_up {x y w l nf first} {
    for {set i $first} {$i <= $nf} {incr i 2} {
        set xs [strip_x $x $l $i]
        R metal1 [expr {$xs - 0.115}] [expr {$y + $w}] [expr {$xs + 0.115}] [expr {$y + $w + 0.4}]
    }
}
proc last_strip {nf first} { expr {$nf - ($nf - $first) % 2} }

# metal2 tracks over the diffusion, low and high
proc track_low {y} { expr {$y + 0.53} }
proc track_high {y w} { expr {$y + $w - 0.27} }

# Gate bar over the end strips too
proc full_bar {x0 x1 y} {
    R metal1 [expr {$x0 + 0.03}] [expr {$y + 0.29}] [expr {$x1 - 0.03}] [expr {$y + 0.61}]
}

# A diode's bar runs over the whole device, because an odd finger count puts
# a drain at the right end, outside the generator's gate contacts
proc diode_bar {x y w l nf} {
    strips_up $x $y $w $l $nf 1
    full_bar $x [expr {$x + [device_width $l $nf]}] [expr {$y + $w}]
}

# The devices of a cell in the table's order, one part name and polarity
# each, into the caller's arrays model, w, l, nf and width by part; fingers
# narrower than least_width leave no room for the cell's tracks
proc cell_parts {cell parts polarities {least_width 0}} {
    upvar 1 model model w w l l nf nf width width
    set devices [cell_devices $cell]
    if {[dict size $devices] != [llength $parts]} {
        layout_error $cell "expected [llength $parts] devices, got [dict keys $devices]"
    }
    foreach part $parts device [dict keys $devices] polarity $polarities {
        if {[size_of $devices $device polarity] ne $polarity} {
            layout_error $cell "$device, the $part, is not of polarity $polarity"
        }
        set model($part) [size_of $devices $device model]
        set w($part) [size_of $devices $device finger_width]
        set l($part) [size_of $devices $device length]
        set nf($part) [size_of $devices $device fingers]
        set width($part) [device_width $l($part) $nf($part)]
        if {$w($part) < $least_width} {
            layout_error $cell "$device: fingers of $w($part) um leave no room for two tracks"
        }
    }
    return $devices
}

# The shift node of a booster cell: the drains of the shifter's current
# part on a metal2 track, and a metal2 jog onto the diode's bar, both
# dropped to metal3 at one x. Reads the caller's arrays x, y, w, l, nf and
# width by part, and returns the x and the two y of the metal3 trunk.
proc shift_trunk {current diode} {
    upvar 1 x x y y w w l l nf nf width width
    set shift_y [track_high $y($current) $w($current)]
    set shift_x [strip_x $x($current) $l($current) [last_strip $nf($current) 1]]
    strip_vias $x($current) $l($current) $nf($current) 1 $shift_y
    wire2 [strip_x $x($current) $l($current) 1] $shift_x $shift_y
    via2 $shift_x $shift_y
    set bar_y [expr {$y($diode) + $w($diode) + 0.45}]
    set bar_x [expr {min(max($shift_x, $x($diode) + 0.25), $x($diode) + $width($diode) - 0.25)}]
    via1 $bar_x $bar_y
    wire2 $bar_x $shift_x $bar_y
    via2 $shift_x $bar_y
    return [list $shift_x $shift_y $bar_y]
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
    global device_count cell_name
    set device_count 0
    set cell_name $name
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

# A port brought out on metal3 to a cell edge above it: a via2 from its
# metal2, with a via1 under it when the port is a metal1 strap
proc port_riser {x y edge {from metal2}} {
    if {$from eq "metal1"} { via1 $x $y }
    via2 $x $y
    wire3 $x $y $edge
}
