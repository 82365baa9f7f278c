#!/usr/bin/env tclsh
# Runs every tests/test_*.tcl and prints one line per test, then "N passed, N failed"
package require Tcl 8.6

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
file mkdir build/tests

# listed misses: a failing test named here is reported but does not fail the run
array set listed_miss {}
set misses_file tests/misses.txt
if {![file readable $misses_file]} {
    puts stderr "$misses_file: missing; it must exist, empty when no test is a listed miss"
    exit 2
}
set channel [open $misses_file r]
set number 0
foreach line [split [read $channel] \n] {
    incr number
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} continue
    if {![regexp {^(\S+)\s+(\S.*)$} $line -> name reason]} {
        puts stderr "$misses_file:$number: a miss needs a test name and a reason"
        exit 2
    }
    set listed_miss($name) $reason
}
close $channel

set results {}
proc test {name body} {
    global results
    if {[catch {uplevel #0 $body} message options]} {
        if {[dict get $options -code] == 1} {
            lappend results [list $name fail $message]
            return
        }
    }
    lappend results [list $name pass ""]
}

# helpers for the test files
proc assert {condition message} {
    if {![uplevel 1 [list expr $condition]]} { error $message }
}
proc expect_error {pattern body} {
    if {![catch {uplevel 1 $body} message]} {
        error "expected an error matching '$pattern', got none"
    }
    if {![string match $pattern $message]} {
        error "expected an error matching '$pattern', got '$message'"
    }
}

# each file's seconds, for the CI time in the README
set durations {}
foreach file [lsort [glob -nocomplain tests/test_*.tcl]] {
    set start [clock milliseconds]
    if {[catch {source $file} message]} {
        lappend results [list [file rootname [file tail $file]] fail "could not load: $message"]
    }
    lappend durations [format "%-40s %7.1f s" $file [expr {([clock milliseconds] - $start) / 1000.0}]]
}
set channel [open build/tests/durations.txt w]
puts $channel [join $durations \n]
close $channel

set passed 0
set failed 0
set missed 0
set unlisted 0
# the failures that are not listed misses, one a line, for .ci/run's last lines
set unlisted_lines {}
foreach result $results {
    lassign $result name verdict message
    if {$verdict eq "pass"} {
        incr passed
        if {[info exists listed_miss($name)]} {
            puts "PASS  $name (listed as a miss in $misses_file, which can now drop it)"
        } else {
            puts "PASS  $name"
        }
        continue
    }
    incr failed
    if {[info exists listed_miss($name)]} {
        incr missed
        puts "MISS  $name: $message (listed: $listed_miss($name))"
    } else {
        incr unlisted
        puts "FAIL  $name: $message"
        lappend unlisted_lines "$name: [lindex [split $message \n] 0]"
    }
}
foreach name [array names listed_miss] {
    if {[lsearch -index 0 $results $name] < 0} {
        puts "FAIL  $misses_file names $name, which no test defines"
        lappend unlisted_lines "$misses_file names $name, which no test defines"
        incr failed
        incr unlisted
    }
}

set summary "$passed passed, $failed failed"
puts "$missed of the failures are listed misses"
puts $summary
set channel [open build/tests/summary.txt w]
puts $channel $summary
close $channel
set channel [open build/tests/unlisted.txt w]
foreach line $unlisted_lines { puts $channel $line }
close $channel
exit [expr {$unlisted > 0 ? 1 : 0}]
