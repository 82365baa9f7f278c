# Extracted wiring capacitance of each wired node against the kit's allowance
package require Tcl 8.6

namespace eval wiring {
    variable usage "usage: tclsh tools/wiring.tcl NETLIST.spice KIT \[TABLE\] (sums on each wired node every C line of two nodes and a bare value in farads, Cw as signoff writes them; a C line that names a model is a device and does not count, nor do X devices such as the MIM, nor junction capacitance; a C line between the two nets of a capacitor of the topology TABLE, sizer/boosted_opamp.topology by default, lies in parallel with that capacitor and is printed apart from the allowance)"
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # A sum in doubles can land a few 1e-15 fF past an allowance that it
    # meets exactly, so a node is over only when past it by more than this,
    # which is well below the 1e-5 fF that Magic's six digits resolve.
    variable tolerance_fF 1e-6

    # element kinds whose nodes the check can find
    variable device_kinds {x m d q}
}

source [file join $wiring::root sizer errors.tcl]
source [file join $wiring::root sizer kit.tcl]
source [file join $wiring::root sizer topology.tcl]

proc wiring::refuse {message} {
    return -code error -errorcode {WIRING INPUT} $message
}

# A plain decimal number, as Magic writes a capacitance in farads
proc wiring::is_decimal {word} {
    regexp {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$} $word
}

# Lines with their continuations joined: {{number text} ...}
proc wiring::logical_lines {path} {
    if {![file exists $path]} { refuse "$path: no such file" }
    if {![file isfile $path] || ![file readable $path]} { refuse "$path: not a readable file" }
    if {[catch {
        set channel [open $path r]
        set text [read $channel]
        close $channel
    } message]} {
        refuse "$path: cannot be read: $message"
    }

    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} { refuse "$path:$number: continuation line with no line before it" }
            lassign [lindex $lines end] start joined
            lset lines end [list $start "$joined [string range $line 1 end]"]
            continue
        }
        lappend lines [list $number $line]
    }
    return $lines
}

# Nodes of a device line: the words before its model and parameters
proc wiring::device_nodes {where words line} {
    set named {}
    foreach word [lrange $words 1 end] {
        if {[string first = $word] >= 0} break
        lappend named $word
    }
    if {[llength $named] < 2} { refuse "$where: device line does not parse: \"$line\"" }
    return [lrange $named 0 end-1]
}

# The one flat subcircuit of a netlist:
# dict name, nodes (NODE -> line first seen) and capacitors {{name a b farads line} ...}
proc wiring::read_netlist {path wired} {
    variable device_kinds

    set name ""
    set ended 0
    set nodes [dict create]
    set capacitors {}
    foreach entry [logical_lines $path] {
        lassign $entry number line
        set where "$path:$number"
        set raw [regexp -all -inline {\S+} $line]
        set words [string tolower $raw]
        set element [lindex $raw 0]
        set first [lindex $words 0]

        # subcircuit lines
        if {[string index $first 0] eq "."} {
            switch -- $first {
                .subckt {
                    if {$name ne ""} { refuse "$where: a second subcircuit; the check reads one flat subcircuit" }
                    if {[llength $words] < 2} { refuse "$where: .subckt line does not parse: \"$line\"" }
                    set name [lindex $words 1]
                    foreach node [lrange $words 2 end] {
                        if {[string first = $node] >= 0} break
                        if {![dict exists $nodes $node]} { dict set nodes $node $number }
                    }
                }
                .ends {
                    if {$name eq "" || $ended} { refuse "$where: .ends with no subcircuit open" }
                    if {[llength $words] > 2 || ([llength $words] == 2 && [lindex $words 1] ne $name)} {
                        refuse "$where: \"$line\" does not close subcircuit $name"
                    }
                    set ended 1
                }
                .end {
                    if {!$ended} { refuse "$where: .end inside the subcircuit" }
                }
                default { refuse "$where: \"$first\" line; the check reads .subckt, .ends and .end only" }
            }
            continue
        }
        if {$name eq ""} { refuse "$where: element before any .subckt line, so outside a subcircuit: \"$line\"" }
        if {$ended} { refuse "$where: element after .ends, outside the subcircuit: \"$line\"" }
        set kind [string index $first 0]

        # wiring capacitors and capacitor devices
        if {$kind eq "c"} {
            set value [lindex $words 3]
            if {[llength $words] == 4 && [is_decimal $value]} {
                lassign $words - a b
                if {$value <= 0 || [regexp -nocase {inf} [expr {double($value)}]]} {
                    refuse "$where: capacitor $element value [lindex $raw 3] is not a positive finite number"
                }
                if {$a eq $b} { refuse "$where: capacitor $element has both ends on $a" }
                lappend capacitors [list $element $a $b [expr {double($value)}] $number]
                foreach node [list $a $b] {
                    if {![dict exists $nodes $node]} { dict set nodes $node $number }
                }
                continue
            }
            if {![string match cw* $first] && [llength $words] >= 5 && [regexp {^[a-z_]} $value]
                    && [string first = $value] < 0} {
                foreach node [lrange $words 1 2] {
                    if {![dict exists $nodes $node]} { dict set nodes $node $number }
                }
                continue
            }
            refuse "$where: capacitor line does not parse: \"$line\""
        }

        # A resistor on a wired node means the net is split into pieces,
        # whose capacitors this check would not add to the node.
        if {$kind eq "r"} {
            if {[llength $words] < 4} { refuse "$where: resistor line does not parse: \"$line\"" }
            foreach node [lrange $words 1 2] {
                if {$node in $wired} {
                    refuse "$where: resistor $element on $node; the check reads a netlist extracted without resistance (parasitics \"c\")"
                }
                if {![dict exists $nodes $node]} { dict set nodes $node $number }
            }
            continue
        }

        if {$kind ni $device_kinds} {
            refuse "$where: element $element is of a kind the check does not read: \"$line\""
        }
        foreach node [device_nodes $where $words $line] {
            if {![dict exists $nodes $node]} { dict set nodes $node $number }
        }
    }
    if {$name eq ""} { refuse "$path: no .subckt line, so no subcircuit to read" }
    if {!$ended} { refuse "$path: no .ends line, the file is cut short" }
    return [dict create name $name nodes $nodes capacitors $capacitors]
}

# The pairs of nets that a capacitor of the topology table joins, in the
# netlist's lower case: dict "A B" (sorted) -> capacitor names, joined by
# "and" where two capacitors of the table join the same two nets
proc wiring::capacitor_pairs {table} {
    set pairs [dict create]
    dict for {name capacitor} [dict get $table capacitors] {
        set pair [lsort [string tolower [list [dict get $capacitor plus] [dict get $capacitor minus]]]]
        if {[dict exists $pairs $pair]} { set name "[dict get $pairs $pair] and $name" }
        dict set pairs $pair $name
    }
    return $pairs
}

# Wiring of each listed node in fF, with a capacitor between two listed
# nodes counted for both. A capacitor between the two nets of a capacitor of
# the table lies in parallel with it and adds to that capacitor's value,
# which the model takes from the sizes file, so it goes into across
# (NAME -> fF) and not into the node's wiring. Only wiring that counts marks
# a node as touched, so a node with nothing but such a capacitor still
# never reads as zero.
proc wiring::sums {netlist wired pairs} {
    set total [dict create]
    set across [dict create]
    set touched [dict create]
    foreach node $wired { dict set total $node 0.0 }
    foreach capacitor [dict get $netlist capacitors] {
        lassign $capacitor - a b farads
        set pair [lsort [list $a $b]]
        if {[dict exists $pairs $pair]} {
            set name [dict get $pairs $pair]
            if {![dict exists $across $name]} { dict set across $name 0.0 }
            dict set across $name [expr {[dict get $across $name] + $farads * 1e15}]
            continue
        }
        foreach node [list $a $b] {
            if {$node in $wired} {
                dict set total $node [expr {[dict get $total $node] + $farads * 1e15}]
                dict set touched $node 1
            }
        }
    }
    return [list $total $across $touched]
}

proc wiring::main {arguments} {
    variable usage
    variable tolerance_fF

    if {[llength $arguments] ni {2 3}} { refuse $usage }
    lassign $arguments path kit_name table_path
    set kit [crubs::kit::load $kit_name]
    set allowances [dict get $kit wiring]
    # a kit given by its file prints by the name that the file gives
    set kit_name [dict get $kit name]
    set wired [dict keys $allowances]
    set table [crubs::topology::read $table_path]
    set pairs [capacitor_pairs $table]

    set netlist [read_netlist $path $wired]
    lassign [sums $netlist $wired $pairs] total across touched

    # A renamed net, or one left off, must never read as zero.
    set problems {}
    foreach node $wired {
        if {![dict exists [dict get $netlist nodes] $node]} {
            lappend problems "$path: no node $node, which the $kit_name allowance lists"
        } elseif {![dict exists $touched $node]} {
            set line [dict get $netlist nodes $node]
            lappend problems "$path:$line: node $node is on no wiring capacitor, and a wired node never reads as zero"
        }
    }
    if {[llength $problems] > 0} { refuse [join $problems \n] }

    puts "$path: wiring capacitance of [dict get $netlist name] against the $kit_name allowances"
    puts [format "%-6s %13s %13s %10s  %s" node extracted_fF allowance_fF margin_fF verdict]
    set over {}
    set worst ""
    foreach node $wired {
        set extracted [dict get $total $node]
        set allowed [expr {[dict get $allowances $node] * 1e15}]
        set margin [expr {$allowed - $extracted}]
        set passes [expr {$margin >= -$tolerance_fF}]
        if {abs($margin) < $tolerance_fF} { set margin 0.0 }
        puts [format "%-6s %13.3f %13.3f %10.3f  %s" $node $extracted $allowed $margin \
            [expr {$passes ? "pass" : "FAIL"}]]
        if {$passes} continue
        lappend over $node
        if {$worst eq "" || $margin < $worst_margin} {
            set worst $node
            set worst_margin $margin
        }
    }

    # wiring in parallel with a capacitor of the table, which adds to it
    dict for {pair name} $pairs {
        if {![dict exists $across $name]} continue
        puts [format "across %s (%s): %.3f fF in parallel with the capacitor, not counted against an allowance" \
            $name [join $pair ", "] [dict get $across $name]]
    }

    set count [llength $wired]
    if {[llength $over] > 0} {
        # a node just past its allowance prints by more digits than 0.000
        set by [format %.3f [expr {-$worst_margin}]]
        if {-$worst_margin < 0.001} { set by [format %.3g [expr {-$worst_margin}]] }
        puts [format "wiring: FAIL, %d of %d nodes over their allowances, worst %s by %s fF" \
            [llength $over] $count $worst $by]
        return 1
    }
    puts "wiring: pass, $count nodes within their allowances"
    return 0
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    try {
        exit [wiring::main $argv]
    } trap {WIRING INPUT} {message} {
        puts stderr $message
        exit 2
    } trap {CRUBS INPUT} {message} {
        puts stderr $message
        exit 2
    } on error {message} {
        # an internal fault decides nothing, so it never reads as a pass or a fail
        puts stderr "wiring: internal error: $message"
        exit 2
    }
}
