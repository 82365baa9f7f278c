# Netlist rules for our own SPICE files: no m= on an instance of our own subcircuits
package require Tcl 8.6

namespace eval netlist_rules {}

# Join continuation lines and drop comments; each card keeps the line it began on.
proc netlist_rules::cards {path} {
    if {![file readable $path]} {
        error "$path: file not found or not readable"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set cards {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trimright $line "\r"]
        set stripped [string trim $line]
        if {$stripped eq "" || [string index $stripped 0] eq "*"} continue
        set semicolon [string first ";" $stripped]
        if {$semicolon >= 0} {
            set stripped [string trim [string range $stripped 0 $semicolon-1]]
        }
        if {[string index $stripped 0] eq "+"} {
            if {[llength $cards] == 0} {
                error "$path:$number: continuation line with no card before it"
            }
            lassign [lindex $cards end] start body
            lset cards end [list $start "$body [string range $stripped 1 end]"]
            continue
        }
        lappend cards [list $number $stripped]
    }
    return $cards
}

# Subcircuit names defined in a set of files, checking that every .subckt is closed
proc netlist_rules::subcircuits {paths} {
    set names {}
    foreach path $paths {
        set open ""
        foreach card [cards $path] {
            lassign $card number body
            set words [regexp -all -inline {\S+} [string tolower $body]]
            switch -- [lindex $words 0] {
                .subckt {
                    if {$open ne ""} {
                        error "$path:$number: .subckt inside .subckt $open"
                    }
                    if {[llength $words] < 2} {
                        error "$path:$number: .subckt without a name"
                    }
                    set open [lindex $words 1]
                    lappend names $open
                }
                .ends {
                    if {$open eq ""} {
                        error "$path:$number: .ends with no .subckt open"
                    }
                    set open ""
                }
            }
        }
        if {$open ne ""} {
            error "$path: .subckt $open is never closed by .ends"
        }
    }
    return [lsort -unique $names]
}

# Return one message per instance of an own subcircuit that carries m=
proc netlist_rules::multiplier_faults {paths} {
    set own [subcircuits $paths]
    set faults {}
    foreach path $paths {
        foreach card [cards $path] {
            lassign $card number body
            if {[string tolower [string index $body 0]] ne "x"} continue
            regsub -all {\s*=\s*} $body = body
            set words [regexp -all -inline {\S+} [string tolower $body]]
            set positional {}
            set has_multiplier 0
            foreach word [lrange $words 1 end] {
                if {[string first "=" $word] >= 0} {
                    if {[regexp {^m=} $word]} { set has_multiplier 1 }
                } else {
                    lappend positional $word
                }
            }
            if {[llength $positional] == 0} {
                error "$path:$number: instance [lindex $words 0] names no subcircuit"
            }
            set subcircuit [lindex $positional end]
            if {$has_multiplier && $subcircuit in $own} {
                lappend faults "$path:$number: [lindex $words 0] puts m= on our own subcircuit $subcircuit; repeat the instance"
            }
        }
    }
    return $faults
}
