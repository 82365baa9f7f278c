# Compare two Magic .mag files line by line, ignoring the timestamps that every save renews
package require Tcl 8.6

namespace eval mag_compare {}

proc mag_compare::content {path} {
    if {![file readable $path]} {
        error "$path: file not found or not readable"
    }
    set channel [open $path r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    if {[lindex $lines 0] ne "magic"} {
        error "$path:1: not a Magic layout (first line is not 'magic')"
    }
    if {[lindex $lines end] ne "<< end >>"} {
        error "$path: no '<< end >>' line, the file is cut off"
    }
    set kept {}
    foreach line $lines {
        if {[regexp {^timestamp \d+$} $line]} continue
        lappend kept $line
    }
    return $kept
}

# Empty when equal, else the first differing line of each file
proc mag_compare::difference {committed built} {
    set old [content $committed]
    set new [content $built]
    set count [expr {max([llength $old], [llength $new])}]
    for {set index 0} {$index < $count} {incr index} {
        set left [expr {$index < [llength $old] ? "'[lindex $old $index]'" : "the end of the file"}]
        set right [expr {$index < [llength $new] ? "'[lindex $new $index]'" : "the end of the file"}]
        if {$left ne $right} {
            return "$committed and $built first differ at content line [expr {$index + 1}]: $left against $right"
        }
    }
    return ""
}
