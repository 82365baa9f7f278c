# Error kinds of the sizer and the command-line option reader

namespace eval crubs {
    variable exit_status {INPUT 2 UNMET 3}
}

# bad input: a file, option, table or value the tool refuses (exit 2)
proc crubs::bad_input {message} {
    return -code error -errorcode {CRUBS INPUT} $message
}

# a target that no sizing meets (exit 3); a kind such as BUDGET tells the
# caller why
proc crubs::unmeetable {message {kind ""}} {
    return -code error -errorcode [list CRUBS UNMET {*}$kind] $message
}

# Reads --name value options with tcllib's cmdline. cmdline's own usage text
# does not name the offending option, so unknown names and missing values are
# caught here first and reported by name.
proc crubs::read_options {command arguments spec} {
    package require cmdline
    set known {}
    foreach entry $spec {
        lappend known [lindex [split [lindex $entry 0] .] 0]
    }
    for {set i 0} {$i < [llength $arguments]} {incr i} {
        set word [lindex $arguments $i]
        if {![regexp {^--?([A-Za-z][-A-Za-z0-9_]*)$} $word -> name]} {
            bad_input "$command: unexpected argument '$word'"
        }
        if {$name ni $known} {
            bad_input "$command: unknown option --$name (known: --[join $known {, --}])"
        }
        incr i
        if {$i >= [llength $arguments]} {
            bad_input "$command: option --$name needs a value"
        }
    }
    set options [cmdline::getoptions arguments $spec "$command options:"]
    return $options
}

# Tcl takes nan and inf as doubles, so finiteness is checked by name too
proc crubs::is_finite {value} {
    return [expr {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]}]
}

# A positive finite number inside [low, high], or bad input naming the option
proc crubs::positive_number {command name value low high unit} {
    if {![is_finite $value]} {
        bad_input "$command: --$name must be a number in $unit, got '$value'"
    }
    if {$value <= 0} {
        bad_input "$command: --$name must be positive, got $value $unit"
    }
    if {$value < $low || $value > $high} {
        bad_input "$command: --$name = $value $unit is outside $low to $high $unit"
    }
    return [expr {double($value)}]
}

# The lines of a file of words that carry any, as {number words}, leaving
# out blank lines and lines that start with #; a missing file is bad input
# naming what it should have been
proc crubs::word_lines {path what} {
    if {![file isfile $path] || ![file readable $path]} {
        bad_input "$path: $what not found"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lappend lines [list $number [regexp -all -inline {\S+} $line]]
    }
    return $lines
}
