# The schematic that the netlist command writes from the sizes file and the topology table
source sizer/errors.tcl
source sizer/kit.tcl
source sizer/topology.tcl
source sizer/netlist.tcl
source tools/netlist_rules.tcl
source tests/helpers.tcl

namespace eval schematic_tests {
    variable schematic design/sky130/boosted_opamp.spice
    variable sizes design/sky130/boosted_opamp.sizes
    variable topology sizer/boosted_opamp.topology
    variable folder build/tests/netlist
}

# The netlist command on sky130 into FILE under the test folder, with more options
proc schematic_tests::netlist {out args} {
    variable folder
    file mkdir $folder
    set path [file join $folder $out]
    file delete -force $path
    set cells [file join $folder [file rootname $out]_cells]
    return [run_crubs sizer netlist [list --kit sky130 --out $path --cells $cells {*}$args]]
}

# The leaf cells' schematics written beside the committed inputs' op-amp
proc schematic_tests::written_cells {} {
    variable folder
    written
    return [file join $folder default_cells]
}

# The schematic of the committed inputs, written once per run
proc schematic_tests::written {} {
    variable folder
    set path [file join $folder default.spice]
    if {![info exists ::schematic_tests::written_once]} {
        set result [netlist default.spice]
        if {[dict get $result status] != 0} {
            error "netlist exited [dict get $result status]: [dict get $result stderr]"
        }
        set ::schematic_tests::written_once 1
    }
    return $path
}

proc schematic_tests::lines_of {path} {
    return [split [read_text $path] \n]
}

# Index and text of the first line of FILE that matches PATTERN
proc schematic_tests::find {path pattern} {
    set at [lsearch -regexp [lines_of $path] $pattern]
    if {$at < 0} { error "$path has no line matching '$pattern'" }
    return [list $at [lindex [lines_of $path] $at]]
}

# A copy of FILE named NAME with these lines, in the test folder
proc schematic_tests::copy_of {path name lines} {
    variable folder
    set copy [file join $folder $name[file extension $path]]
    write_text $copy [join $lines \n]
    return $copy
}

# A copy of the sizes file with the first line matching PATTERN edited by regsub
proc schematic_tests::sizes_edited {name pattern from to} {
    variable sizes
    lassign [find $sizes $pattern] at line
    set copy [copy_of $sizes $name [lreplace [lines_of $sizes] $at $at [regsub $from $line $to]]]
    return [list $copy [expr {$at + 1}]]
}

# Device and capacitor lines of a sizes file: NAME -> {kind K key value ...}
proc schematic_tests::sized {path} {
    set entries [dict create]
    foreach line [lines_of $path] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] ni {device capacitor}} continue
        dict set entries [lindex $words 1] [dict merge [list kind [lindex $words 0]] [lrange $words 2 end]]
    }
    return $entries
}

# Cards of a written schematic: {number words} each, comments dropped
proc schematic_tests::cards {path} {
    return [lmap card [netlist_rules::cards $path] {
        list [lindex $card 0] [regexp -all -inline {\S+} [lindex $card 1]]
    }]
}

# Instances of a written schematic grouped by device: DEVICE -> {INDEX {nodes model parameters}}
proc schematic_tests::instances {path} {
    set devices [dict create]
    foreach card [cards $path] {
        set words [lindex $card 1]
        if {![regexp {^X(.+)_([0-9]+)$} [lindex $words 0] -> device index]} continue
        set positional {}
        set parameters [dict create]
        foreach word [lrange $words 1 end] {
            if {[regexp {^([A-Za-z_]+)=(.*)$} $word -> key value]} {
                dict set parameters [string tolower $key] $value
            } else {
                lappend positional $word
            }
        }
        dict set devices $device $index [dict create nodes [lrange $positional 0 end-1] \
            model [lindex $positional end] parameters $parameters]
    }
    return $devices
}

proc schematic_tests::instance_count {path} {
    set count 0
    dict for {device fingers} [instances $path] { incr count [dict size $fingers] }
    return $count
}

# A refusal with exit 2 whose first line of stderr names WHERE (FILE or FILE:LINE)
proc schematic_tests::expect_refused {result where {pattern *}} {
    set first [lindex [split [dict get $result stderr] \n] 0]
    if {[dict get $result status] != 2 || ![string match "$where: $pattern" $first]} {
        error "expected exit 2 with '$where: $pattern', got exit [dict get $result status] with '[string trim [dict get $result stderr]]'"
    }
}

proc schematic_tests::same_number {a b} {
    expr {[string is double -strict $a] && [string is double -strict $b] && abs($a - $b) <= 1e-9 * max(1.0, abs($b))}
}

namespace eval schematic_tests {

test schematic_committed_is_written {
    set written [read_text [schematic_tests::written]]
    assert {$written eq [read_text $schematic_tests::schematic]} \
        "$schematic_tests::schematic differs from what the netlist command writes now; run make schematic"
}

test schematic_fingers_match_sizes {
    set path [schematic_tests::written]
    set instances [schematic_tests::instances $path]
    set table [crubs::topology::read $schematic_tests::topology]
    set problems {}
    dict for {name size} [schematic_tests::sized $schematic_tests::sizes] {
        if {![dict exists $instances $name]} { lappend problems "$name has no instance"; continue }
        set written [dict get $instances $name]
        if {[dict get $size kind] eq "device"} {
            set count [dict get $size fingers]
            set entry [dict get $table transistors $name]
            set nodes [lmap terminal {drain gate source bulk} { dict get $entry $terminal }]
            set parameters [list w [dict get $size finger_width] l [dict get $size length] nf 1]
        } else {
            set count [dict get $size units]
            set entry [dict get $table capacitors $name]
            set nodes [list [dict get $entry plus] [dict get $entry minus]]
            set parameters [list w [dict get $size side] l [dict get $size side]]
        }
        set indices [lsort -integer [dict keys $written]]
        set expected {}
        for {set index 1} {$index <= $count} {incr index} { lappend expected $index }
        if {$indices ne $expected} {
            lappend problems "$name has instances [join $indices ,], the sizes file $count"
        }
        dict for {index instance} $written {
            set at "X${name}_$index"
            if {[dict get $instance model] ne [dict get $size model]} {
                lappend problems "$at is a [dict get $instance model], the sizes file gives [dict get $size model]"
            }
            if {[dict get $instance nodes] ne $nodes} {
                lappend problems "$at connects '[dict get $instance nodes]', the table '$nodes'"
            }
            foreach {key want} $parameters {
                set have [expr {[dict exists $instance parameters $key] ? [dict get $instance parameters $key] : "none"}]
                if {![schematic_tests::same_number $have $want]} {
                    lappend problems "$at has $key=$have, expected $want"
                }
            }
        }
        dict unset instances $name
    }
    dict for {name written} $instances {
        lappend problems "[dict size $written] instances of $name, which the sizes file does not have"
    }
    assert {[llength $problems] == 0} "[llength $problems] problems, the first:\n[join [lrange $problems 0 9] \n]"
}

test schematic_one_finger_more {
    lassign [schematic_tests::find $schematic_tests::sizes {^device\s}] at line
    regexp {^device\s+(\S+).*\sfingers\s+([0-9]+)} $line -> name fingers
    lassign [schematic_tests::sizes_edited finger_more {^device\s} {fingers\s+[0-9]+} "fingers [expr {$fingers + 1}]"] copy
    set result [schematic_tests::netlist finger_more.spice --sizes $copy]
    assert {[dict get $result status] == 0} [dict get $result stderr]
    set path build/tests/netlist/finger_more.spice
    set count [dict size [dict get [schematic_tests::instances $path] $name]]
    assert {$count == $fingers + 1} "$name has $count instances, the copy gives [expr {$fingers + 1}] fingers"
    set total [schematic_tests::instance_count $path]
    set before [schematic_tests::instance_count [schematic_tests::written]]
    assert {$total == $before + 1} "$total instances with one finger more, $before before"
}

test schematic_one_unit_fewer {
    set most ""
    dict for {name size} [schematic_tests::sized $schematic_tests::sizes] {
        if {[dict get $size kind] eq "capacitor" && ($most eq "" || [dict get $size units] > $units)} {
            set most $name
            set units [dict get $size units]
        }
    }
    assert {$units > 1} "no capacitor of the sizes file has more than one unit"
    lassign [schematic_tests::sizes_edited unit_fewer "^capacitor\\s+$most\\s" {units\s+[0-9]+} "units [expr {$units - 1}]"] copy
    set result [schematic_tests::netlist unit_fewer.spice --sizes $copy]
    assert {[dict get $result status] == 0} [dict get $result stderr]
    set path build/tests/netlist/unit_fewer.spice
    set count [dict size [dict get [schematic_tests::instances $path] $most]]
    assert {$count == $units - 1} "$most has $count units, the copy gives [expr {$units - 1}]"
    set total [schematic_tests::instance_count $path]
    set before [schematic_tests::instance_count [schematic_tests::written]]
    assert {$total == $before - 1} "$total instances with one unit fewer, $before before"
}

test schematic_no_multiplier_no_braces {
    set path [schematic_tests::written]
    foreach card [schematic_tests::cards $path] {
        lassign $card number words
        assert {[lsearch -regexp -nocase $words {^m=}] < 0} "$path:$number: [lindex $words 0] carries m="
    }
    assert {![regexp {[{}]} [read_text $path]]} "$path holds a brace"
}

test schematic_only_instances_inside {
    set path [schematic_tests::written]
    set table [crubs::topology::read $schematic_tests::topology]
    set cards [schematic_tests::cards $path]
    set first [lindex $cards 0 1]
    assert {$first eq [concat .subckt boosted_opamp [dict keys [dict get $table ports]]]} \
        "$path: the first card is '$first'"
    assert {[lindex $cards end 1] eq {.ends boosted_opamp}} "$path: the last card is '[lindex $cards end 1]'"
    foreach card [lrange $cards 1 end-1] {
        lassign $card number words
        assert {[string match -nocase x* [lindex $words 0]]} \
            "$path:$number: '[lindex $words 0]' is not a subcircuit instance"
    }
}

test schematic_header_names_inputs_ports_and_nets {
    set path [schematic_tests::written]
    set lines [schematic_tests::lines_of $path]
    set want "* generated by crubs netlist --kit sky130 (sizer/netlist.tcl) from $schematic_tests::sizes and $schematic_tests::topology; run make schematic, never edit"
    assert {[lindex $lines 0] eq $want} "$path:1: '[lindex $lines 0]'"
    set named [dict create]
    foreach line [lrange $lines 1 [lsearch $lines .subckt*]] {
        if {[regexp {^\*\s+(\S+)\s+(.*)$} $line -> net purpose]} { dict set named $net $purpose }
    }
    set table [crubs::topology::read $schematic_tests::topology]
    dict for {net purpose} [dict merge [dict get $table ports] [dict get $table nets]] {
        assert {[dict exists $named $net] && [dict get $named $net] eq $purpose} \
            "$path names no $net with '$purpose'"
    }
}

test schematic_writer_refuses_unknown_device {
    set kit [crubs::kit::load sky130]
    set table [crubs::topology::read $schematic_tests::topology]
    set sizes [crubs::netlist::read_sizes $schematic_tests::sizes $kit]
    expect_error "$schematic_tests::topology: cell input_pair names MZ, which the topology table does not have" {
        crubs::netlist::cell_text $kit $sizes $table input_pair {inp inn n1a n1 vss} {M1 MZ} ""
    }
}

test schematic_refuses_unknown_role {
    lassign [schematic_tests::find $schematic_tests::topology {^transistor\s}] at line
    set lines [schematic_tests::lines_of $schematic_tests::topology]
    set changed [regsub {^(transistor\s+\S+\s+)\S+} $line {\1no_such_role}]
    set copy [schematic_tests::copy_of $schematic_tests::topology unknown_role [lreplace $lines $at $at $changed]]
    schematic_tests::expect_refused [schematic_tests::netlist refused.spice --topology $copy] \
        $copy:[expr {$at + 1}] "* has role 'no_such_role', which is not a transistor role*"
}

test schematic_refuses_unused_net {
    lassign [schematic_tests::find $schematic_tests::topology {^net\s}] at
    set lines [linsert [schematic_tests::lines_of $schematic_tests::topology] $at "net spare on no device"]
    set copy [schematic_tests::copy_of $schematic_tests::topology unused_net $lines]
    schematic_tests::expect_refused [schematic_tests::netlist refused.spice --topology $copy] \
        $copy:[expr {$at + 1}] "net spare is declared but no device uses it"
}

test schematic_refuses_device_missing_from_table {
    lassign [schematic_tests::find $schematic_tests::sizes {^device\s}] at line
    set lines [linsert [schematic_tests::lines_of $schematic_tests::sizes] $at [regsub {^device\s+\S+} $line {device MSPARE}]]
    set copy [schematic_tests::copy_of $schematic_tests::sizes not_in_table $lines]
    schematic_tests::expect_refused [schematic_tests::netlist refused.spice --sizes $copy] \
        $copy:[expr {$at + 1}] "device MSPARE is not in the topology table *"
}

test schematic_refuses_device_missing_from_sizes {
    lassign [schematic_tests::find $schematic_tests::sizes {^device\s}] at line
    set name [lindex $line 1]
    set copy [schematic_tests::copy_of $schematic_tests::sizes not_in_sizes [lreplace [schematic_tests::lines_of $schematic_tests::sizes] $at $at]]
    lassign [schematic_tests::find $schematic_tests::topology "^transistor\\s+$name\\s"] row
    schematic_tests::expect_refused [schematic_tests::netlist refused.spice --sizes $copy] \
        $schematic_tests::topology:[expr {$row + 1}] "transistor $name has no device line in $copy"
}

test schematic_refuses_garbled_sizes_line {
    lassign [schematic_tests::find $schematic_tests::sizes {^device\s}] at line
    set garbled [join [lrange [regexp -all -inline {\S+} $line] 0 4]]
    set copy [schematic_tests::copy_of $schematic_tests::sizes garbled [lreplace [schematic_tests::lines_of $schematic_tests::sizes] $at $at $garbled]]
    schematic_tests::expect_refused [schematic_tests::netlist refused.spice --sizes $copy] \
        $copy:[expr {$at + 1}] "a device line is 'device NAME role ROLE *'"
}

test schematic_refuses_fractional_fingers {
    lassign [schematic_tests::sizes_edited fractional {^device\s} {fingers\s+\S+} {fingers 2.5}] copy number
    schematic_tests::expect_refused [schematic_tests::netlist refused.spice --sizes $copy] \
        $copy:$number "* fingers must be a whole number above 0, got '2.5'"
}

test schematic_refuses_bad_sizes {
    set failures {}
    foreach {name pattern from to message} {
        zero_width   {^device\s}    {finger_width\s+\S+} {finger_width 0}  "* finger_width must be a finite number above 0, got '0'"
        nan_length   {^device\s}    {length\s+\S+}       {length nan}      "* length must be a finite number above 0, got 'nan'"
        no_units     {^capacitor\s} {units\s+\S+}        {units 0}         "* units must be a whole number above 0, got '0'"
        no_length    {^device\s}    {\s+length\s+\S+}    {}                "* has no length"
        no_model     {^device\s}    {model\s+\S+}        {model no_such}   "* is a no_such, which kit sky130 does not have*"
        other_kit    {^kit\s}       {kit\s+\S+}          {kit sg13g2}      "the sizes are for kit sg13g2, not sky130"
    } {
        lassign [schematic_tests::sizes_edited $name $pattern $from $to] copy number
        if {[catch {
            schematic_tests::expect_refused [schematic_tests::netlist refused.spice --sizes $copy] $copy:$number $message
        } problem]} { lappend failures "$name: $problem" }
    }
    assert {[llength $failures] == 0} [join $failures \n]
}

test schematic_refuses_name_twice {
    lassign [schematic_tests::find $schematic_tests::sizes {^device\s}] at line
    set copy [schematic_tests::copy_of $schematic_tests::sizes twice [linsert [schematic_tests::lines_of $schematic_tests::sizes] $at $line]]
    schematic_tests::expect_refused [schematic_tests::netlist refused.spice --sizes $copy] \
        $copy:[expr {$at + 2}] "[lindex $line 1] is given again (first on line [expr {$at + 1}])"
}

test schematic_refuses_role_mismatch {
    lassign [schematic_tests::find $schematic_tests::sizes {^device\s}] at line
    regexp {\srole\s+(\S+)} $line -> role
    set other [expr {$role eq "bias_n" ? "bias_p" : "bias_n"}]
    lassign [schematic_tests::sizes_edited role_mismatch {^device\s} {role\s+\S+} "role $other"] copy number
    schematic_tests::expect_refused [schematic_tests::netlist refused.spice --sizes $copy] \
        $copy:$number "[lindex $line 1] has role $other, but the topology table $schematic_tests::topology:* gives $role"
}

test schematic_refuses_polarity_mismatch {
    set kit [crubs::kit::load sky130]
    set table [crubs::topology::read $schematic_tests::topology]
    set name [lindex [dict keys [dict get $table transistors]] 0]
    set polarity [dict get $table transistors $name polarity]
    dict for {device settings} [dict get $kit devices] {
        if {[dict get $settings polarity] ne $polarity} { set model [dict get $settings model] }
    }
    lassign [schematic_tests::sizes_edited polarity "^device\\s+$name\\s" {model\s+\S+} "model $model"] copy number
    schematic_tests::expect_refused [schematic_tests::netlist refused.spice --sizes $copy] \
        $copy:$number "$name is a $model, of polarity *, but the topology table $schematic_tests::topology:* gives $polarity"
}

test schematic_refuses_missing_sizes {
    set absent [file join $schematic_tests::folder absent.sizes]
    file delete -force $absent
    schematic_tests::expect_refused [schematic_tests::netlist refused.spice --sizes $absent] \
        $absent "sizes file not found"
}

test schematic_refusal_leaves_no_file {
    lassign [schematic_tests::sizes_edited partial {^capacitor\s} {units\s+\S+} {units 1.5}] copy
    set out [file join $schematic_tests::folder partial.spice]
    set result [schematic_tests::netlist partial.spice --sizes $copy]
    assert {[dict get $result status] == 2} "exit [dict get $result status]"
    assert {![file exists $out] && ![file exists $out.part]} "a refusal left $out or $out.part"
}

# Leaf cells: every cell's schematic written beside the op-amp's, and the
# cell and place lines of the table read with their errors

test leaf_cells_committed_are_written {
    set written [schematic_tests::written_cells]
    set committed [lsort [glob -nocomplain -tails -directory design/sky130/cells *.spice]]
    set table [crubs::topology::read $schematic_tests::topology]
    set cells [lsort [lmap cell [dict keys [dict get $table cells]] { string cat $cell .spice }]]
    assert {$committed eq $cells} "design/sky130/cells holds [join $committed {, }], the table's cells are [join $cells {, }]"
    foreach file $cells {
        assert {[read_text [file join $written $file]] eq [read_text [file join design sky130 cells $file]]} \
            "design/sky130/cells/$file differs from what the netlist command writes now; run make schematic"
    }
}

test leaf_cells_hold_every_instance_once {
    set written [schematic_tests::written_cells]
    set table [crubs::topology::read $schematic_tests::topology]
    set sized_devices [schematic_tests::sized $schematic_tests::sizes]
    set problems {}
    dict for {cell entry} [dict get $table cells] {
        set path [file join $written $cell.spice]
        set instances [schematic_tests::instances $path]
        set placements [dict get $entry placements]
        set first [dict get [lindex $placements 0] devices]
        assert {[lsort [dict keys $instances]] eq [lsort $first]} "$path holds [dict keys $instances], its first placement $first"
        foreach device $first {
            set count [dict size [dict get $instances $device]]
            set size [dict get $sized_devices $device]
            set want [expr {[dict get $size kind] eq "device" ? [dict get $size fingers] : 1}]
            if {$count != $want} { lappend problems "$path: $device has $count instances, expected $want" }
        }
    }
    assert {[llength $problems] == 0} [join $problems \n]

    # instances of the cells times their placements and units against the op-amp's
    set total 0
    dict for {cell entry} [dict get $table cells] {
        foreach placement [dict get $entry placements] {
            foreach device [dict get $placement devices] {
                set size [dict get $sized_devices $device]
                incr total [expr {[dict get $size kind] eq "device" ? [dict get $size fingers] : [dict get $size units]}]
            }
        }
    }
    set opamp [schematic_tests::instance_count [schematic_tests::written]]
    assert {$total == $opamp} "the cells' placements hold $total instances, the op-amp $opamp"
}

test leaf_cell_booster_ports_split_the_gate {
    set path [file join [schematic_tests::written_cells] booster_n.spice]
    set cards [schematic_tests::cards $path]
    assert {[lindex $cards 0 1] eq {.subckt booster_n out gate shift node tail vbp vdd vss}} "$path: '[lindex $cards 0 1]'"
    set instances [schematic_tests::instances $path]
    assert {[dict get $instances MGB1 1 nodes] eq {out gate tail vss}} "MGB1 connects [dict get $instances MGB1 1 nodes]"
    assert {[dict get $instances MLS1 1 nodes] eq {shift shift node vss}} "MLS1 connects [dict get $instances MLS1 1 nodes]"
    assert {[dict get $instances MSN1 1 nodes] eq {shift vbp vdd vdd}} "MSN1 connects [dict get $instances MSN1 1 nodes]"
    set text [read_text $path]
    assert {[regexp {\n\*\s+gate\s+s1, s2 } $text] && [regexp {\n\*\s+node\s+n1a, n1 } $text]} \
        "$path does not name the nets of both placements on gate and node"
}

test leaf_cell_capacitor_is_one_unit {
    set path [file join [schematic_tests::written_cells] cap_unit.spice]
    set instances [schematic_tests::instances $path]
    assert {[dict keys $instances] eq {CC1} && [dict size [dict get $instances CC1]] == 1} "$path holds [dict keys $instances]"
    set unit [dict get $instances CC1 1]
    set side [dict get [schematic_tests::sized $schematic_tests::sizes] CC1 side]
    assert {[dict get $unit nodes] eq {top bottom} && [schematic_tests::same_number [dict get $unit parameters w] $side]} \
        "CC1's unit connects [dict get $unit nodes] with w=[dict get $unit parameters w], the sizes give $side"
}

# The booster_tied fault's table moves placement 2's wires only
test leaf_cell_placement_follows_a_moved_wire {
    set lines [schematic_tests::lines_of $schematic_tests::topology]
    foreach {pattern from to} {
        {^transistor\s+MGB2\s} {(n g4\s+)s2} {\1s1}
        {^transistor\s+MLS2\s} {(s2\s+s2\s+)n1} {\1s2}
    } {
        set at [lsearch -regexp $lines $pattern]
        lset lines $at [regsub $from [lindex $lines $at] $to]
    }
    set copy [schematic_tests::copy_of $schematic_tests::topology tied $lines]
    set leaf [crubs::topology::leaf [crubs::topology::read $copy] booster_n]
    lassign [dict get $leaf placements] first second
    assert {[dict get $first nets gate] eq "s1" && [dict get $first nets node] eq "n1a"} "first placement: [dict get $first nets]"
    assert {[dict get $second nets gate] eq "s1" && [dict get $second nets node] eq "s2" && [dict get $second nets shift] eq "s2"} \
        "second placement: [dict get $second nets]"
}

# A copy of the table with the line matching PATTERN replaced (or removed
# when REPLACEMENT is empty), and the line's number
proc ::schematic_tests::table_edited {name pattern replacement} {
    variable topology
    set lines [lines_of $topology]
    set at [lsearch -regexp $lines $pattern]
    if {$at < 0} { error "$topology has no line matching '$pattern'" }
    if {$replacement eq ""} {
        set lines [lreplace $lines $at $at]
    } else {
        set lines [lreplace $lines $at $at $replacement]
    }
    return [list [copy_of $topology $name $lines] [expr {$at + 1}]]
}

proc ::schematic_tests::expect_table_refused {copy where pattern} {
    if {![catch {crubs::topology::read $copy} message]} { error "$copy was read without an error" }
    if {![string match "$where: $pattern" $message]} { error "expected '$where: $pattern', got '$message'" }
}

test leaf_cell_refuses_unplaced_device {
    lassign [schematic_tests::table_edited unplaced {^place\s+mirror\s} "place mirror M5 M6 M7 M8"] copy
    lassign [schematic_tests::find $copy {^transistor\s+MD7\s}] row
    schematic_tests::expect_table_refused $copy $copy:[expr {$row + 1}] "transistor MD7 is in no leaf cell's place line"
}

test leaf_cell_refuses_device_placed_twice {
    lassign [schematic_tests::table_edited twice {^place\s+bias\s} "place bias MR MRP MPR M9"] copy number
    schematic_tests::expect_table_refused $copy $copy:$number "M9 is placed again (first on line *)"
}

test leaf_cell_refuses_undeclared_cell {
    lassign [schematic_tests::table_edited undeclared {^place\s+bias\s} "place nocell MR MRP MPR"] copy number
    schematic_tests::expect_table_refused $copy $copy:$number "place names cell 'nocell', which no cell line declares"
}

test leaf_cell_refuses_net_leaving_without_port {
    lassign [schematic_tests::table_edited no_tail {^cell\s+input_pair\s} "cell  input_pair   n1a n1 inn inp ibias vss"] copy number
    schematic_tests::expect_table_refused $copy $copy:$number "M1.source of cell input_pair is on net tail, which * outside the cell also uses, but no port of the cell is on it"
}

test leaf_cell_refuses_port_on_foreign_net {
    lassign [schematic_tests::table_edited foreign {^cell\s+bias\s} "cell  bias         ibias vbp vdd vss out"] copy number
    schematic_tests::expect_table_refused $copy $copy:$number "port out of cell bias is on net out, which no other terminal of its first placement (MR, MRP, MPR) is on"
}

test leaf_cell_refuses_bad_terminal_port {
    lassign [schematic_tests::table_edited bad_terminal {^cell\s+booster_n\s} \
        "cell  booster_n    out=g3 gate=MGB1.plus shift=s1 node=n1a tail vbp vdd vss"] copy number
    schematic_tests::expect_table_refused $copy $copy:$number "port gate of cell booster_n is on MGB1.plus, which MGB1 does not have"
    lassign [schematic_tests::table_edited garbled_port {^cell\s+booster_n\s} \
        "cell  booster_n    out=g3 gate=MGB1.gate. shift=s1 node=n1a tail vbp vdd vss"] copy number
    schematic_tests::expect_table_refused $copy $copy:$number "cell booster_n has port 'gate=MGB1.gate.', which is neither *"
}

test leaf_cell_refuses_placement_of_other_roles {
    lassign [schematic_tests::table_edited roles {^place\s+booster_n\s+MGB2} "place booster_n    MGB2 MLN2 MLS2 MSN2"] copy number
    schematic_tests::expect_table_refused $copy $copy:$number "MLN2 has role bias_p, but MLS1 in the first place line of cell booster_n has shifter_n"
}

test leaf_cell_refuses_placement_wired_apart {
    lassign [schematic_tests::find $schematic_tests::topology {^transistor\s+MSN2\s}] at line
    lassign [schematic_tests::table_edited apart {^transistor\s+MSN2\s} [regsub {(p\s+)s2} $line {\1g4}]] copy
    lassign [schematic_tests::find $copy {^place\s+booster_n\s+MGB2}] row
    schematic_tests::expect_table_refused $copy $copy:[expr {$row + 1}] "MSN2.drain is on g4, but the terminals that cell booster_n joins on shift are on s2 in this placement"
}

test leaf_cell_refuses_placements_sized_apart {
    lassign [schematic_tests::sizes_edited apart {^device\s+MGB2\s} {fingers\s+[0-9]+} {fingers 3}] copy number
    schematic_tests::expect_refused [schematic_tests::netlist refused.spice --sizes $copy] \
        $copy:$number "MGB2 has fingers 3, but MGB1, which it stands for in cell booster_n, has * (line *); one cell is drawn for both"
}

test leaf_cell_refuses_sizes_without_its_device {
    set kit [crubs::kit::load sky130]
    set table [crubs::topology::read $schematic_tests::topology]
    lassign [schematic_tests::find $schematic_tests::sizes {^device\s+MB\s}] at
    set copy [schematic_tests::copy_of $schematic_tests::sizes no_tail_source [lreplace [schematic_tests::lines_of $schematic_tests::sizes] $at $at]]
    set sizes [crubs::netlist::read_sizes $copy $kit]
    expect_error "$copy: cell input_pair needs MB, which has no device line here" {
        crubs::netlist::leaf_sizes $kit $sizes $table input_pair
    }
}

# The same fault on the first placement (MGB1 lost) keeps the cell and moves
# its own ports
test leaf_cell_first_placement_follows_a_moved_wire {
    set lines [schematic_tests::lines_of $schematic_tests::topology]
    foreach {pattern from to} {
        {^transistor\s+MGB1\s} {(n g3\s+)s1} {\1s2}
        {^transistor\s+MLS1\s} {(s1\s+s1\s+)n1a} {\1s1}
    } {
        set at [lsearch -regexp $lines $pattern]
        lset lines $at [regsub $from [lindex $lines $at] $to]
    }
    set copy [schematic_tests::copy_of $schematic_tests::topology lost_first $lines]
    set leaf [crubs::topology::leaf [crubs::topology::read $copy] booster_n]
    lassign [dict get $leaf placements] first second
    assert {[dict get $first nets gate] eq "s2" && [dict get $first nets node] eq "s1" && [dict get $first nets shift] eq "s1"} \
        "first placement: [dict get $first nets]"
    assert {[dict get $second nets gate] eq "s2" && [dict get $second nets node] eq "n1"} "second placement: [dict get $second nets]"
    assert {[dict get $leaf devices MLS1 source] eq "node"} "MLS1's source is on [dict get $leaf devices MLS1 source]"
}

test leaf_cell_refuses_terminal_port_across_nets {
    lassign [schematic_tests::table_edited across {^cell\s+booster_p\s} \
        "cell  booster_p    out=g7 gate=MGB3.gate shift=s3 node=MLS3.source,MGB3.drain ibias vdd vss"] copy number
    schematic_tests::expect_table_refused $copy $copy:$number "port node of cell booster_p joins terminals on n3a and on g7"
    lassign [schematic_tests::table_edited twice_on_ports {^cell\s+booster_p\s} \
        "cell  booster_p    out=g7 gate=MGB3.gate shift=s3 node=MLS3.source,MLS3.bulk well=MLS3.bulk ibias vdd vss"] copy number
    schematic_tests::expect_table_refused $copy $copy:$number "MLS3.bulk of cell booster_p is on port node and on port well"
}

}

# The SG13G2 schematic: only sg13_hv_nmos, sg13_hv_pmos and cap_cmim, every
# transistor with an explicit l and w inside the kit file's ranges and ng = 1.
# PATH's problems, one a line.
proc schematic_tests::sg13g2_problems {path} {
    set kit [crubs::kit::load sg13g2]
    set ranges [dict create]
    foreach device {nmos pmos} {
        set settings [crubs::kit::device $kit $device]
        dict set ranges [dict get $settings model] [list \
            [dict get $settings length_min] [dict get $settings length_max] \
            [dict get $settings width_min] [dict get $settings width_max]]
    }
    set problems {}
    set count 0
    foreach line [split [read_text $path] \n] {
        if {![regexp -nocase {^X} $line]} continue
        set words [regexp -all -inline {\S+} $line]
        set model [lindex [lsearch -all -inline -not $words *=*] end]
        if {$model eq "cap_cmim"} { incr count; continue }
        if {![dict exists $ranges $model]} {
            lappend problems "[lindex $words 0]: model '$model', not sg13_hv_nmos, sg13_hv_pmos or cap_cmim"
            continue
        }
        incr count
        lassign [dict get $ranges $model] length_min length_max width_min width_max
        set parameters [dict create]
        foreach word [lsearch -all -inline $words *=*] {
            if {[regexp {^(\w+)=([0-9.]+)u?$} $word -> key value]} { dict set parameters $key $value }
        }
        foreach {key low high} [list l $length_min $length_max w $width_min $width_max] {
            if {![dict exists $parameters $key]} {
                lappend problems "[lindex $words 0]: no explicit $key"
            } elseif {[dict get $parameters $key] < $low || [dict get $parameters $key] > $high} {
                lappend problems "[lindex $words 0]: $key=[dict get $parameters $key] um outside the kit's $low to $high um"
            }
        }
        if {![dict exists $parameters ng] || [dict get $parameters ng] != 1} {
            lappend problems "[lindex $words 0]: not ng=1"
        }
    }
    if {$count == 0} { lappend problems "$path: no instance" }
    return $problems
}

test schematic_sg13g2_devices_inside_kit_ranges {
    set problems [schematic_tests::sg13g2_problems design/sg13g2/boosted_opamp.spice]
    assert {[llength $problems] == 0} [join [lrange $problems 0 9] \n]
}

# a copy with one NMOS finger just under the kit's shortest length, and one
# with a stranger's model, must both be seen
test schematic_sg13g2_range_check_sees_a_short_finger {
    set lines [schematic_tests::lines_of design/sg13g2/boosted_opamp.spice]
    set at [lsearch -regexp $lines {^XM1_1 }]
    assert {$at >= 0} "no XM1_1 in design/sg13g2/boosted_opamp.spice"
    set short [schematic_tests::copy_of design/sg13g2/boosted_opamp.spice short.spice \
        [lreplace $lines $at $at [regsub {l=\S+} [lindex $lines $at] {l=0.44u}]]]
    set problems [schematic_tests::sg13g2_problems $short]
    assert {[llength $problems] == 1 && [string match "XM1_1: l=0.44 um outside*" [lindex $problems 0]]} \
        "problems found: $problems"
    set stranger [schematic_tests::copy_of design/sg13g2/boosted_opamp.spice stranger.spice \
        [lreplace $lines $at $at [string map {sg13_hv_nmos sg13_lv_nmos} [lindex $lines $at]]]]
    set problems [schematic_tests::sg13g2_problems $stranger]
    assert {[llength $problems] == 1 && [string match "XM1_1: model 'sg13_lv_nmos'*" [lindex $problems 0]]} \
        "problems found: $problems"
}
