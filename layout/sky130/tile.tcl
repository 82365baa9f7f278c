# Drawn by script: writes boosted_opamp.mag, the whole op-amp from its leaf
# cells (run by make layout after the leaf cells)
source [file join [file dirname [info script]] draw_lib.tcl]
set top_cell boosted_opamp

# Floorplan: two rows of placements, each named by its first device in the
# topology table, left to right. The bottom row faces up and the top row
# down onto one routing channel between them. A name with ":h" is mirrored
# in x. Each row is packed out from its anchor, a port of one placement set
# at a given x: the cascode's n2 at 0 and the mirror's n2 at 11, which puts
# the mirror's n4 over the cascode's and its n2 between the cascode's and
# the second stage's. The input pair's drains, MGB2 and CC1 lie to the left,
# the PMOS boosters and CC2 to the right.
set rows {
    bottom {CGB1 CGB2 M1 MGB2:h M3 M10:h MGB4:h MGB3:h CGB4:h CGB3:h MR:h}
    top    {CC1 MGB1:h M5 CC2:h}
}
set anchors {bottom {M3 n2 0.0} top {M5 n2 11.0}}
set cell_gap 3.0

# the pins in the schematic's order, and the inner nodes that the benches probe
set pins {inp inn out ibias vdd vss}
set probes {tail n1 n1a n2 n3 n3a n4 g3 g4 g7 g8}
# pins whose track runs on to the tile's left edge; out stays short (DR24)
set edge_pins {inp inn ibias vdd vss}
set supplies {vdd vss}

# channel geometry: metal2 tracks, metal3 stubs, supply rails
set track_half 0.2
set rail_half 1.0
set track_space 0.6
# the nodes with a wiring allowance keep wider gaps to the tracks beside them
set quiet_nets {n1 n2 n3 n4 out}
set quiet_space 1.2
set stub_half 0.25
# centre distance of two metal3 stubs at the minimum spacing, less a hair
# for rounding
set stub_pitch [expr {2 * $stub_half + 0.3 - 0.001}]
set end_space 1.0
set row_clearance 1.0

proc grid {value} { expr {round($value / 0.005) * 0.005} }

# tables
set table_path [file join $repository sizer boosted_opamp.topology]
set sizes_path [file join $repository design sky130 boosted_opamp.sizes]
try {
    set kit [crubs::kit::load sky130]
    set table [crubs::topology::read $table_path]
    set sizes [crubs::netlist::read_sizes $sizes_path $kit]
    set leaves [dict create]
    foreach cell [dict keys [dict get $table cells]] {
        dict set leaves $cell [crubs::topology::leaf $table $cell]
    }
} trap {CRUBS INPUT} {message} {
    layout_error $top_cell $message
}

# Every placement of the table by its first device: its cell, its nets by
# port and, for a capacitor, its unit count from the sizes file
set placements [dict create]
dict for {cell leaf} $leaves {
    foreach placement [dict get $leaf placements] {
        set device [lindex [dict get $placement devices] 0]
        set units 1
        if {[dict exists $table capacitors $device]} {
            if {![dict exists $sizes capacitors $device]} {
                layout_error $top_cell "$device has no capacitor line in $sizes_path"
            }
            set units [dict get $sizes capacitors $device units]
        }
        dict set placements $device [dict create cell $cell nets [dict get $placement nets] units $units]
    }
}
set slotted {}
foreach {row slots} $rows {
    foreach slot $slots { lappend slotted [lindex [split $slot :] 0] }
}
foreach device [dict keys $placements] {
    if {$device ni $slotted} {
        layout_error $top_cell "the table places [dict get $placements $device cell] with $device, which has no slot in the floorplan"
    }
}

# Ports of a built leaf cell, {PORT {layer x y} ...} in um, read from the
# rlabel line that comes before each port line of its .mag
proc cell_ports {cell} {
    global top_cell
    if {![file readable $cell.mag]} { layout_error $top_cell "no $cell.mag; the leaf cells are drawn first" }
    set handle [open $cell.mag]
    set lines [split [read $handle] \n]
    close $handle
    set scale 0.01
    set ports [dict create]
    foreach line $lines next [lrange $lines 1 end] {
        if {[regexp {^magscale (\d+) (\d+)$} $line -> numerator denominator]} {
            set scale [expr {0.01 * $numerator / $denominator}]
        }
        if {![string match "port *" $next]} continue
        if {![regexp {^rlabel (\S+) (?:s )?(-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$} $line -> layer x0 y0 x1 y1 name]} {
            layout_error $top_cell "$cell.mag: a port label that is not read: '$line'"
        }
        dict set ports $name [list $layer [expr {($x0 + $x1) / 2.0 * $scale}] [expr {($y0 + $y1) / 2.0 * $scale}]]
    }
    return $ports
}

# Box of each leaf cell in its own um, and the edge that its ports face
set cells_used {}
dict for {device placement} $placements {
    set cell [dict get $placement cell]
    if {$cell ni $cells_used} { lappend cells_used $cell }
}
foreach cell $cells_used {
    set ports($cell) [cell_ports $cell]
    load $cell
    select top cell
    set box($cell) [lmap value [box values] {expr {$value * 0.005}}]
    lassign $box($cell) x0 y0 x1 y1
    set up 0
    set down 0
    dict for {port where} $ports($cell) {
        set y [lindex $where 2]
        if {$y > $y1 - 1.0} { incr up } elseif {$y < $y0 + 1.0} { incr down } else {
            layout_error $top_cell "port $port of $cell is at y = $y, on neither the top nor the bottom edge of the cell"
        }
    }
    if {$up && $down} { layout_error $top_cell "the ports of $cell are on both its top and its bottom edge" }
    set faces($cell) [expr {$up ? "up" : "down"}]
}

start_cell $top_cell

# Units of one row: the slots packed out from the anchor with the channel
# side of every cell on row_edge, as {name cell orientation x0 y0 x1 y1
# group nets}. The units of one capacitor abut and form one group.
proc row_units {row slots anchor row_edge} {
    global placements box faces cell_gap top_cell ports
    lassign $anchor anchor_device anchor_port anchor_x

    # widths, then x of each slot from the anchor outwards
    set present {}
    foreach slot $slots {
        lassign [split $slot :] device mirror
        if {![dict exists $placements $device]} continue
        set cell [dict get $placements $device cell]
        lassign $box($cell) x0 y0 x1 y1
        set units [dict get $placements $device units]
        lappend present [list $device $mirror $cell [expr {$x1 - $x0}] $units]
    }
    set index [lsearch -index 0 $present $anchor_device]
    if {$index < 0} { layout_error $top_cell "the $row row's anchor $anchor_device is not placed" }
    lassign [lindex $present $index] - mirror cell width
    lassign $box($cell) x0 y0 x1 y1
    set port_x [lindex [dict get $ports($cell) $anchor_port] 1]
    set offset [expr {$mirror eq "h" ? $x1 - $port_x : $port_x - $x0}]
    set left($index) [grid [expr {$anchor_x - $offset}]]
    for {set i [expr {$index - 1}]} {$i >= 0} {incr i -1} {
        lassign [lindex $present $i] - - - width units
        set left($i) [grid [expr {$left([expr {$i + 1}]) - $cell_gap - $width * $units}]]
    }
    for {set i [expr {$index + 1}]} {$i < [llength $present]} {incr i} {
        lassign [lindex $present [expr {$i - 1}]] - - - width units
        set left($i) [grid [expr {$left([expr {$i - 1}]) + $width * $units + $cell_gap}]]
    }

    # a cell whose ports face away from the channel is flipped in y
    set result {}
    set i 0
    foreach entry $present {
        lassign $entry device mirror cell width units
        lassign $box($cell) x0 y0 x1 y1
        set height [expr {$y1 - $y0}]
        set wanted [expr {$row eq "bottom" ? "up" : "down"}]
        if {$faces($cell) ne $wanted} {
            set orientation [expr {$mirror eq "h" ? "180" : "v"}]
        } else {
            set orientation [expr {$mirror eq "h" ? "h" : "0"}]
        }
        set bottom [expr {$row eq "bottom" ? $row_edge - $height : $row_edge}]
        for {set k 1} {$k <= $units} {incr k} {
            set name [expr {$units > 1 ? "${cell}_${device}_$k" : "${cell}_$device"}]
            set ux [grid [expr {$left($i) + ($k - 1) * $width}]]
            lappend result [list $name $cell $orientation $ux $bottom [expr {$ux + $width}] \
                [expr {$bottom + $height}] $device [dict get $placements $device nets]]
        }
        incr i
    }
    return $result
}

proc place_units {units} {
    foreach unit $units {
        lassign $unit name cell orientation x0 y0
        box ${x0}um ${y0}um ${x0}um ${y0}um
        if {$orientation eq "0"} { getcell $cell } else { getcell $cell $orientation }
        identify $name
        select clear
    }
}

# Where each port meets the channel: {net side x start layer group port y}.
# start is the y at which the stub's metal3 begins, y the port's own.
proc accesses_of {units side row_edge} {
    global box ports top_cell
    set result {}
    foreach unit $units {
        lassign $unit name cell orientation ux uy ux1 uy1 group nets
        lassign $box($cell) x0 y0 x1 y1
        if {[lsort [dict keys $nets]] ne [lsort [dict keys $ports($cell)]]} {
            layout_error $top_cell "$cell.mag has the ports [lsort [dict keys $ports($cell)]], the table [lsort [dict keys $nets]]"
        }
        dict for {port where} $ports($cell) {
            lassign $where layer x y
            set px [expr {$orientation in {h 180} ? $ux + ($x1 - $x) : $ux + ($x - $x0)}]
            set py [expr {$orientation in {v 180} ? $uy + ($y1 - $y) : $uy + ($y - $y0)}]
            if {$layer eq "metal4"} {
                # a MIM top plate: metal4 out past the plate's metal3, then down
                set start [expr {$side eq "bottom" ? $row_edge + 0.8 : $row_edge - 0.8}]
            } else {
                set start $py
            }
            lappend result [list [dict get $nets $port] $side [grid $px] [grid $start] $layer $group $port [grid $py]]
        }
    }
    return $result
}

# The bottom row goes in now. The top row's x are known, but its y wait for
# the channel's height, so its accesses are found at a channel top of 0 and
# moved up later.
set bottom_units [row_units bottom [dict get $rows bottom] [dict get $anchors bottom] 0.0]
place_units $bottom_units
set top_units [row_units top [dict get $rows top] [dict get $anchors top] 0.0]
set accesses [concat [accesses_of $bottom_units bottom 0.0] [accesses_of $top_units top 0.0]]

# The units of one capacitor join by abutment, so each of its nets is
# reached once, from the unit nearest the net's other ports
set by_net [dict create]
foreach access $accesses { dict lappend by_net [lindex $access 0] $access }
set kept {}
dict for {net list} $by_net {
    set groups [dict create]
    foreach access $list { dict lappend groups [lindex $access 5],[lindex $access 6] $access }
    dict for {key members} $groups {
        if {[llength $members] == 1} { lappend kept [lindex $members 0]; continue }
        set others [lmap access $list {
            expr {"[lindex $access 5],[lindex $access 6]" eq $key ? [continue] : [lindex $access 2]}
        }]
        if {[llength $others] == 0} { lappend kept [lindex $members 0]; continue }
        set centre [expr {([tcl::mathop::+ {*}$others]) / [llength $others]}]
        set best [lindex [lsort -real -index 0 [lmap access $members {
            list [expr {abs([lindex $access 2] - $centre)}] $access
        }]] 0 1]
        lappend kept $best
    }
}
set accesses $kept

# nets that get a track: two ports or more, a pin, or a probed node
set by_net [dict create]
foreach access $accesses { dict lappend by_net [lindex $access 0] $access }
set routed {}
dict for {net list} $by_net {
    if {[llength $list] > 1 || $net in $pins || $net in $probes} { lappend routed $net }
}
foreach net $pins {
    if {![dict exists $by_net $net]} { layout_error $top_cell "pin $net reaches no port of any placed cell" }
}
foreach net $probes {
    if {![dict exists $by_net $net]} { layout_error $top_cell "probed node $net reaches no port of any placed cell" }
}

# track spans
set all_x [lmap access $accesses {lindex $access 2}]
set both_rows [concat $bottom_units $top_units]
set channel_left [expr {min([tcl::mathfunc::min {*}$all_x], [lindex [lsort -real -index 3 $both_rows] 0 3]) - 1.0}]
set channel_right [expr {max([tcl::mathfunc::max {*}$all_x], [lindex [lsort -real -index 5 $both_rows] end 5]) + 1.0}]
foreach net $routed {
    set xs [lmap access [dict get $by_net $net] {lindex $access 2}]
    set span($net) [list [expr {[tcl::mathfunc::min {*}$xs] - 0.5}] [expr {[tcl::mathfunc::max {*}$xs] + 0.5}]]
    if {$net in $edge_pins} { lset span($net) 0 $channel_left }
    if {$net in $supplies} { set span($net) [list $channel_left $channel_right] }
    set half($net) [expr {$net in $supplies ? $rail_half : $track_half}]
    set pad($net) [expr {$net in $supplies ? 0.75 : $stub_half}]
}

# A bottom stub and a top stub of two nets that come within metal3 spacing
# of each other in x put the bottom one's track below the top one's
set below [dict create]
foreach net $routed { dict set below $net {} }
foreach low $accesses {
    lassign $low low_net low_side low_x
    if {$low_side ne "bottom" || $low_net ni $routed} continue
    foreach high $accesses {
        lassign $high high_net high_side high_x
        if {$high_side ne "top" || $high_net eq $low_net || $high_net ni $routed} continue
        if {abs($low_x - $high_x) < $stub_pitch} {
            if {$low_net ni [dict get $below $high_net]} { dict lappend below $high_net $low_net }
        }
    }
}

# Tracks by the constrained left-edge rule: level by level from the bottom,
# each level takes the nets whose lower nets are all placed, left to right
# while their spans clear each other. A node with an allowance goes low when
# most of its ports are in the bottom row and high when most are in the top
# row, which keeps its stubs short.
set side_count [dict create]
foreach access $accesses {
    lassign $access net side
    dict incr side_count $net,$side
}
foreach net $routed {
    set lean($net) normal
    if {$net ni $quiet_nets} continue
    set low [expr {[dict exists $side_count $net,bottom] ? [dict get $side_count $net,bottom] : 0}]
    set high [expr {[dict exists $side_count $net,top] ? [dict get $side_count $net,top] : 0}]
    if {$low > $high} { set lean($net) low } elseif {$high > $low} { set lean($net) high }
}
proc by_left {nets} {
    global span
    return [lmap pair [lsort -real -index 0 [lmap net $nets { list [lindex $span($net) 0] $net }]] { lindex $pair 1 }]
}
set levels {}
set level_of [dict create]
set left_over $routed
while {[llength $left_over]} {
    set ready {}
    foreach net $left_over {
        set free 1
        foreach other [dict get $below $net] {
            if {![dict exists $level_of $other]} { set free 0; break }
        }
        if {$free} { lappend ready $net }
    }
    if {![llength $ready]} {
        set pairs {}
        foreach net $left_over {
            foreach other [dict get $below $net] {
                if {$other in $left_over} { lappend pairs "$other under $net" }
            }
        }
        layout_error $top_cell "stubs cross in the channel and no track order avoids it: [join $pairs {, }]"
    }

    # high nets wait until nothing else is ready
    set order {}
    foreach wanted {low normal} {
        lappend order {*}[by_left [lmap net $ready { expr {$lean($net) eq $wanted ? $net : [continue]} }]]
    }
    if {![llength $order]} { set order [by_left $ready] }

    set level {}
    foreach net $order {
        lassign $span($net) x0 x1
        if {[llength $level] && ($net in $supplies || [lindex $level 0] in $supplies)} continue
        set clear 1
        foreach other $level {
            lassign $span($other) y0 y1
            if {$x0 < $y1 + $end_space && $y0 < $x1 + $end_space} { set clear 0; break }
        }
        if {$clear} { lappend level $net }
    }
    foreach net $level { dict set level_of $net [llength $levels] }
    lappend levels $level
    set left_over [lmap net $left_over { expr {[dict exists $level_of $net] ? [continue] : $net} }]
}

# level heights, from the bottom row's edge up
set y [expr {$row_clearance - $track_space + 0.2}]
set previous 0.0
set previous_space $track_space
foreach level $levels {
    set level_half [tcl::mathfunc::max {*}[lmap net $level {set half($net)}]]
    set space $track_space
    foreach net $level { if {$net in $quiet_nets} { set space $quiet_space } }
    set y [expr {$y + $previous + max($space, $previous_space) + $level_half}]
    foreach net $level { set track_y($net) [grid $y] }
    set previous $level_half
    set previous_space $space
}
set channel_top [grid [expr {$y + $previous + $row_clearance + 0.6}]]

# the top row on the channel's top edge
set top_units [row_units top [dict get $rows top] [dict get $anchors top] $channel_top]
place_units $top_units
set accesses [lmap access $accesses {
    lassign $access net side x start layer group port py
    if {$side eq "top"} {
        set start [grid [expr {$start + $channel_top}]]
        set py [grid [expr {$py + $channel_top}]]
    }
    list $net $side $x $start $layer $group $port $py
}]

# tracks and rails
foreach net $routed {
    lassign $span($net) x0 x1
    R metal2 $x0 [expr {$track_y($net) - $half($net)}] $x1 [expr {$track_y($net) + $half($net)}]
}

# stubs: metal3 from the port to its track, a via2 on the track, and for a
# MIM top plate a metal4 leg and a via3 clear of the plate
foreach access $accesses {
    lassign $access net side x start layer group port py
    if {$net ni $routed} continue
    set ty $track_y($net)
    set end [expr {$side eq "bottom" ? $ty + $pad($net) : $ty - $pad($net)}]
    if {$layer eq "metal4"} {
        R metal4 [expr {$x - $stub_half}] [expr {min($py, $start) - $stub_half}] \
            [expr {$x + $stub_half}] [expr {max($py, $start) + $stub_half}]
        via3 $x $start
    }
    R metal3 [expr {$x - $stub_half}] [expr {min($start, $end)}] [expr {$x + $stub_half}] [expr {max($start, $end)}]
    if {$net in $supplies} {
        via2 $x [expr {$ty - 0.5}]
        via2 $x [expr {$ty + 0.5}]
    } else {
        via2 $x $ty
    }
}

# Two stubs closer than metal3 spacing are joined where they run side by
# side when they are of one net; of two nets on one side they are an error
set extents {}
foreach access $accesses {
    lassign $access net side x start
    if {$net ni $routed} continue
    set end [expr {$side eq "bottom" ? $track_y($net) + $pad($net) : $track_y($net) - $pad($net)}]
    lappend extents [list $net $side $x [expr {min($start, $end)}] [expr {max($start, $end)}]]
}
foreach first $extents {
    lassign $first net side x y0 y1
    foreach second $extents {
        lassign $second other other_side other_x other_y0 other_y1
        if {$other_x <= $x || $other_x - $x >= $stub_pitch} continue
        set low [expr {max($y0, $other_y0)}]
        set high [expr {min($y1, $other_y1)}]
        if {$low >= $high} continue
        if {$net ne $other} {
            layout_error $top_cell "stubs of $net and $other run [format %.3f [expr {$other_x - $x}]] um apart at x = $x"
        }
        R metal3 [expr {$x - $stub_half}] $low [expr {$other_x + $stub_half}] $high
    }
}

# pins at the left end of their tracks, in the schematic's order, and each
# probed node in the widest gap between its stubs, clear of their vias, so
# that the label sits on the track's metal2 and not on a via
set number 1
foreach net $pins {
    port_label $net metal2 [expr {[lindex $span($net) 0] + 0.3}] $track_y($net) $number
    incr number
}
foreach net $probes {
    set xs [lsort -real -unique [lmap access [dict get $by_net $net] {lindex $access 2}]]
    lassign $span($net) x0 x1
    set label_x [expr {($x0 + $x1) / 2}]
    set widest 0.0
    foreach left [lrange $xs 0 end-1] right [lrange $xs 1 end] {
        if {$right - $left > $widest} {
            set widest [expr {$right - $left}]
            set label_x [grid [expr {($left + $right) / 2}]]
        }
    }
    # stubs side by side leave no gap: the track's left end, past the via
    if {$widest < 1.0} { set label_x [grid [expr {$x0 + 0.15}]] }
    box ${label_x}um $track_y($net)um ${label_x}um $track_y($net)um
    label $net c metal2
}

# floorplan into the log
foreach unit [concat $bottom_units $top_units] {
    lassign $unit name cell orientation x0 y0 x1 y1
    puts [format "placed %-24s %-4s %9.3f %9.3f %9.3f %9.3f" $name $orientation $x0 $y0 $x1 $y1]
}
foreach level $levels {
    puts "track [format %8.3f $track_y([lindex $level 0])]: [join [lmap net $level {format "%s %.1f..%.1f" $net {*}$span($net)}] {, }]"
}

finish_cell $top_cell
quit -noprompt
