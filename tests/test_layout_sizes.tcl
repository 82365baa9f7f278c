# The leaf-cell scripts draw what the sizes file gives (make layout on a copy), with every port on metal
source sizer/errors.tcl
source sizer/kit.tcl
source tests/helpers.tcl

namespace eval layout_sizes_tests {
    variable folder build/tests/layout_sizes
}

# A copy of what make layout reads, with the sizes file given as lines
proc layout_sizes_tests::copy {name lines} {
    variable folder
    set copy [file join $folder $name]
    file delete -force $copy
    file mkdir $copy
    foreach part {Makefile layout sizer design tools} { file copy $part $copy }
    write_text [file join $copy design sky130 boosted_opamp.sizes] [join $lines \n]
    return $copy
}

# make layout of one cell in a copy, or of every cell and the tile: {status output}
proc layout_sizes_tests::make_cell {copy {cell ""}} {
    set status 0
    set cells [expr {$cell eq "" ? {} : [list SKY130_CELLS=$cell]}]
    if {[catch {exec make -C $copy --no-print-directory layout {*}$cells 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] end]
        if {[lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} { error "make did not run: $output" }
    }
    return [list $status $output]
}

# Gates in a .mag: one rectangle of a transistor layer per finger
proc layout_sizes_tests::gates {path} {
    if {![file readable $path]} { error "$path: not found" }
    set count 0
    set section ""
    foreach line [split [read_text $path] \n] {
        if {[regexp {^<< (\S+) >>$} $line -> section]} continue
        if {$section in {nmos pmos mvnmos mvpmos} && [string match "rect *" $line]} { incr count }
    }
    return $count
}

proc layout_sizes_tests::sizes_lines {} {
    return [split [string trimright [read_text design/sky130/boosted_opamp.sizes] \n] \n]
}

namespace eval layout_sizes_tests {

test layout_input_pair_follows_one_more_multiple {
    set multiple [dict get [crubs::kit::load sky130] roles input_pair multiple]
    set lines [layout_sizes_tests::sizes_lines]
    foreach device {M1 M2} {
        set at [lsearch -regexp $lines "^device\\s+$device\\s"]
        assert {$at >= 0} "design/sky130/boosted_opamp.sizes has no line for $device"
        regexp {\sfingers\s+([0-9]+)} [lindex $lines $at] -> fingers
        lset lines $at [regsub {(\sfingers\s+)[0-9]+} [lindex $lines $at] "\\1[expr {$fingers + $multiple}]"]
    }
    set copy [layout_sizes_tests::copy wider $lines]
    lassign [layout_sizes_tests::make_cell $copy input_pair] status output
    assert {$status == 0} "make layout on the copy exited $status:\n$output"
    set before [layout_sizes_tests::gates layout/sky130/input_pair.mag]
    set after [layout_sizes_tests::gates [file join $copy build layout sky130 input_pair.mag]]
    assert {$after == $before + 2 * $multiple} \
        "input_pair has $after gates with $multiple more fingers of M1 and of M2, $before at the committed sizes"
}

# Ports of a .mag: {NAME LAYER} of every label followed by a port line
proc ::layout_sizes_tests::ports {path} {
    set lines [split [read_text $path] \n]
    set ports {}
    for {set i 0} {$i < [llength $lines] - 1} {incr i} {
        if {[regexp {^[rf]label\s+(\S+)\s.*\s(\S+)$} [lindex $lines $i] -> layer name]
                && [string match "port *" [lindex $lines $i+1]]} {
            lappend ports [list $name $layer]
        }
    }
    return $ports
}

test layout_ports_on_metal {
    set problems {}
    foreach path [lsort [glob layout/sky130/*.mag]] {
        set ports [layout_sizes_tests::ports $path]
        if {[llength $ports] == 0} { lappend problems "$path has no port" }
        foreach port $ports {
            lassign $port name layer
            if {$layer ni {metal1 metal2 metal3 metal4 metal5}} { lappend problems "$path: port $name is on $layer" }
        }
    }
    assert {[llength $problems] == 0} [join $problems \n]
}

test layout_cell_script_names_a_missing_device {
    set lines [layout_sizes_tests::sizes_lines]
    set at [lsearch -regexp $lines {^device\s+MB\s}]
    assert {$at >= 0} "design/sky130/boosted_opamp.sizes has no line for MB"
    set copy [layout_sizes_tests::copy no_tail_source [lreplace $lines $at $at]]
    lassign [layout_sizes_tests::make_cell $copy input_pair] status output
    assert {$status != 0} "make layout drew input_pair without MB in the sizes file"
    assert {[regexp {layout error: input_pair: [^\n]*cell input_pair needs MB, which has no device line} $output]} \
        "make layout did not name MB:\n$output"
    assert {![file exists [file join $copy build layout sky130 input_pair.mag]]} "a refused input_pair.mag was left"
}

test layout_cell_scripts_refuse_counts_their_patterns_cannot_divide {
    set lines [layout_sizes_tests::sizes_lines]
    foreach {device step} {M1 2 M3 1 M5 1} {
        set at [lsearch -regexp $lines "^device\\s+$device\\s"]
        assert {$at >= 0} "design/sky130/boosted_opamp.sizes has no line for $device"
        regexp {\sfingers\s+([0-9]+)} [lindex $lines $at] -> fingers
        lset lines $at [regsub {(\sfingers\s+)[0-9]+} [lindex $lines $at] "\\1[expr {$fingers + $step}]"]
    }
    set copy [layout_sizes_tests::copy indivisible $lines]
    foreach {cell device pattern} {
        input_pair M1 {four equal units} cascode_n M3 {units of two} mirror M5 {two equal halves}
    } {
        lassign [layout_sizes_tests::make_cell $copy $cell] status output
        assert {$status != 0 && [regexp "layout error: $cell: $device has \[0-9\]+ fingers, which do not divide into $pattern" $output]} \
            "make layout of $cell did not refuse $device:\n$output"
    }
}

# The tile labels the six pins as its ports in the schematic's order on
# metal, and every node that a bench probes on its track's metal2, where a
# label is never taken onto a via
test layout_tile_labels_pins_and_probes {
    set path layout/sky130/boosted_opamp.mag
    set ports [layout_sizes_tests::ports $path]
    assert {[lmap port $ports {lindex $port 0}] eq {inp inn out ibias vdd vss}} "$path has the ports $ports"
    set labels [dict create]
    foreach line [split [read_text $path] \n] {
        if {[regexp {^[rf]label\s+(\S+)\s.*\s(\S+)$} $line -> layer name]} { dict set labels $name $layer }
    }
    set problems {}
    foreach node {tail n1 n1a n2 n3 n3a n4 g3 g4 g7 g8} {
        if {![dict exists $labels $node]} {
            lappend problems "$path does not label $node"
        } elseif {[dict get $labels $node] ne "metal2"} {
            lappend problems "$path labels $node on [dict get $labels $node]"
        }
    }
    assert {[llength $problems] == 0} [join $problems \n]
}

# The tile arrays each Cc's units from the sizes file: a copy whose CC1 has
# four units and CC2 six draws four and six cap_unit cells
proc ::layout_sizes_tests::units_of {path capacitor} {
    llength [regexp -all -inline -line "^use cap_unit\\s+cap_unit_${capacitor}_\\d+\$" [read_text $path]]
}

test layout_tile_arrays_the_units_of_the_sizes {
    set lines [layout_sizes_tests::sizes_lines]
    set at [lsearch -regexp $lines {^capacitor\s+CC1\s}]
    assert {$at >= 0} "design/sky130/boosted_opamp.sizes has no line for CC1"
    lset lines $at [regsub {(\sunits\s+)[0-9]+} [lindex $lines $at] {\14}]
    set copy [layout_sizes_tests::copy four_units $lines]
    lassign [layout_sizes_tests::make_cell $copy] status output
    assert {$status == 0} "make layout on the copy exited $status:\n$output"
    set built [file join $copy build layout sky130 boosted_opamp.mag]
    set committed layout/sky130/boosted_opamp.mag
    foreach {path capacitor units} [list $committed CC1 6 $committed CC2 6 $built CC1 4 $built CC2 6] {
        set count [layout_sizes_tests::units_of $path $capacitor]
        assert {$count == $units} "$path places $count units of $capacitor, the sizes give $units"
    }
}

# A probed node that no placed cell reaches stops the tile script: a copy
# of tile.tcl whose probe list names n9, which the table does not have
test layout_tile_refuses_a_probe_that_reaches_no_port {
    set copy [layout_sizes_tests::copy probe_n9 [layout_sizes_tests::sizes_lines]]
    set script [file join $copy layout sky130 tile.tcl]
    set text [read_text $script]
    set changed [string map {"set probes \{tail " "set probes \{n9 tail "} $text]
    assert {$changed ne $text} "tile.tcl has no probe list to change"
    write_text $script $changed
    set built [file join $copy build layout sky130]
    file mkdir $built
    foreach leaf [glob build/layout/sky130/*.mag] {
        if {[file tail $leaf] ne "boosted_opamp.mag"} { file copy $leaf $built }
    }
    set status 0
    if {[catch {exec make -C $copy --no-print-directory tile 2>@1} output]} { set status 1 }
    assert {$status != 0 && [regexp {layout error: boosted_opamp: probed node n9 reaches no port} $output]} \
        "make tile did not refuse n9:\n$output"
    assert {![file exists [file join $built boosted_opamp.mag]]} "a refused boosted_opamp.mag was left"
}

}
