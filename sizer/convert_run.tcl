#!/usr/bin/env tclsh
# Turns one finished characterise run folder into its table (called by the run Makefile)
package require Tcl 8.6
set sizer_folder [file dirname [file normalize [info script]]]
foreach part {errors kit table characterise} {
    source [file join $sizer_folder $part.tcl]
}
if {[llength $argv] != 1} {
    puts stderr "usage: tclsh convert_run.tcl RUN_FOLDER"
    exit 2
}
try {
    puts "convert: [crubs::characterise::convert [lindex $argv 0]]"
} on error {message options} {
    puts stderr "convert: $message"
    puts stderr [dict get $options -errorinfo]
    exit 4
}
