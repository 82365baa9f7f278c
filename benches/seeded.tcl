#!/usr/bin/env tclsh
# Command of a seeded bench: tclsh benches/seeded.tcl DECK
#
# Runs DECK, a bench deck as signoff would run it, after a seed run that finds
# its DC operating point. The seed run is the same deck with its .control
# block replaced by the deck's "* seed:" lines, if any, then op; every node
# voltage of that point becomes a .nodeset of the measuring run, which is the
# deck unchanged, so that its own operating point is a Newton solution from
# the seed's. ngspice's gmin and source stepping fail on the ac bench's 1 GOhm
# servo at some SG13G2 corners, and its transient operating point then holds
# inn near 0 V through the 1 F servo capacitor; the ac bench's seed lines
# close the servo hard. Where the DC solve of the op, step and mc benches'
# follower falls back to ngspice's transient operating point, that point can
# be unsettled (378.3 uA at ff_cold_high on SG13G2, where a Newton solution
# gives 364.4 uA), so every seed line of the benches lets the fallback run
# 2 ms, over which even a booster output that no loop holds settles, and the
# measuring run settles the point by Newton from the seed's.
#
# signoff runs it once per corner and sample with SIGNOFF_HEADER (models,
# temperature, parameters, the sample's seed), SIGNOFF_NETLIST (the cells)
# and SIGNOFF_DIR (the run's folder) set. It writes seed.sp, seed.log,
# nodeset.spice, run.sp and run.log there and prints each figure of the deck
# (its meas and print names) as "name = value", as often and in the order
# the measuring run prints it. A measure that finds nothing is left out, for
# the bench's may_fail. A measuring run that still falls back to the
# transient operating point is said on stderr, which signoff keeps in the
# run's command log, and its figures are printed as a plain deck's would be.
# A seed run that finds no operating point is said on stderr too, and the
# deck then runs unseeded, as signoff would run it. Bad input and any ngspice
# error of the measuring run exit 1 with the reason, and print no figure.
package require Tcl 8.6

namespace eval seeded {}

proc seeded::refuse {message} {
    puts stderr "seeded: $message"
    exit 1
}

proc seeded::read_text {path} {
    if {![file isfile $path] || ![file readable $path]} { error "$path: not found" }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc seeded::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# DECK's text -> dict of title, body (the lines between the title and the
# .control block), seed (the commands of the "* seed:" lines), control (the
# .control block, .endc included) and measures (the names of its meas lines
# and of the plain vectors of its print lines)
proc seeded::parse_deck {path text} {
    set lines [split $text \n]
    set title [lindex $lines 0]
    if {[string index $title 0] ne "*"} {
        error "$path:1: the first line must be the deck's title, a comment"
    }
    set body {}
    set seed {}
    set control {}
    set measures {}
    set state body
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set trimmed [string trim $line]
        set lower [string tolower $trimmed]
        if {[regexp {^\*\s*seed:\s*(.*)$} $trimmed -> command]} {
            if {$command eq ""} { error "$path:$number: a seed line with no command" }
            lappend seed $command
            continue
        }
        switch -- $state {
            body {
                if {$lower eq ".control"} {
                    set state control
                    lappend control $line
                } elseif {$lower eq ".end"} {
                    set state end
                } else {
                    lappend body $line
                }
            }
            control {
                lappend control $line
                if {$lower eq ".endc"} {
                    set state after
                } elseif {[regexp -nocase {^meas(?:ure)?\s+\S+\s+(\S+)} $trimmed -> name]} {
                    lappend measures [string tolower $name]
                } elseif {[regexp -nocase {^print\s+(.*)$} $trimmed -> names]} {
                    foreach name $names {
                        if {[regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} { lappend measures [string tolower $name] }
                    }
                }
            }
            after {
                if {$lower eq ".end"} {
                    set state end
                } elseif {$trimmed ne "" && [string index $trimmed 0] ne "*"} {
                    error "$path:$number: '$trimmed' after the .control block, where only .end may stand"
                }
            }
            end {
                if {$trimmed ne ""} { error "$path:$number: '$trimmed' after .end" }
            }
        }
    }
    if {$state eq "control"} { error "$path: the .control block has no .endc" }
    if {$control eq ""} { error "$path: no .control block" }
    if {$measures eq ""} { error "$path: the .control block measures and prints nothing" }
    set measures [lsort -unique $measures]
    return [dict create title $title body [join $body \n] seed $seed \
        control [join $control \n] measures $measures]
}

# the node voltages that "print all" after op wrote to LOG -> dict of node
# and value; branch currents and the models' internal nodes (a device's
# name, '#' and a suffix, such as PSP's #bi) are left out, while an
# extracted net's name may end in '#'
proc seeded::parse_point {path text} {
    set point [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*(\S+)\s+=\s+(\S+)\s*$} $line -> name value]} continue
        set name [string tolower $name]
        if {[regexp {#.} $name] || [string match *(* $name] || [string match @* $name]} continue
        if {![string is double -strict $value] || !(abs($value) < Inf)} {
            error "$path: node $name has the value '$value', not a number"
        }
        dict set point $name $value
    }
    if {[dict size $point] == 0} { error "$path: the seed run printed no node voltage, so it found no operating point" }
    return $point
}

# the errors of an ngspice LOG other than the failed measures of MEASURES
proc seeded::log_errors {text} {
    set errors {}
    foreach line [split $text \n] {
        set trimmed [string trim $line]
        if {![regexp -nocase {^error\y} $trimmed]} continue
        if {[regexp -nocase {^error:\s+measure\s+\S+} $trimmed]} continue
        lappend errors $trimmed
    }
    return $errors
}

# the deck's figures printed in LOG -> list of "name value" pairs, every one
# in the order printed
proc seeded::figures {measures text} {
    set pairs {}
    foreach line [split $text \n] {
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s+=\s+(\S+)} $line -> name value]} continue
        set name [string tolower $name]
        if {$name ni $measures || ![string is double -strict $value]} continue
        lappend pairs $name $value
    }
    return $pairs
}

proc seeded::ngspice {folder deck log} {
    set status 0
    set here [pwd]
    cd $folder
    try {
        exec ngspice -b $deck > $log 2>@1
    } trap CHILDSTATUS {- options} {
        set status [lindex [dict get $options -errorcode] 2]
    } trap POSIX {message} {
        error "ngspice could not be started: $message"
    } finally {
        cd $here
    }
    return $status
}

# LINES written to NAME.sp in FOLDER and run; its log's text, or an error
# naming WHAT when ngspice fails or prints an error
proc seeded::run_deck {folder name what lines} {
    write_text [file join $folder $name.sp] [join $lines \n]
    set status [ngspice $folder $name.sp $name.log]
    set log [read_text [file join $folder $name.log]]
    set errors [log_errors $log]
    if {$status != 0 || $errors ne ""} {
        error "$what ($name.sp in $folder) exited $status[expr {$errors eq {} ? {} : ": [lindex $errors 0]"}]"
    }
    return $log
}

proc seeded::run {deck_path} {
    global env
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists env($name)] || $env($name) eq ""} { error "$name is not set" }
    }
    set folder $env(SIGNOFF_DIR)
    if {![file isdirectory $folder]} { error "SIGNOFF_DIR $folder: not a folder" }
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![file isfile $env($name)]} { error "$name $env($name): not found" }
    }
    set deck [parse_deck $deck_path [read_text $deck_path]]
    set includes ".include [file normalize $env(SIGNOFF_HEADER)]\n.include [file normalize $env(SIGNOFF_NETLIST)]"

    # seed: the deck's circuit with the seed commands, then op; where it finds
    # no point the deck runs unseeded, as signoff would run it
    if {[catch {
        set seed_log [run_deck $folder seed "the seed run" [list "[dict get $deck title] (seed)" $includes \
            [dict get $deck body] .control {*}[dict get $deck seed] op "print all" .endc .end ""]]
        set point [parse_point [file join $folder seed.log] $seed_log]
    } message]} {
        puts stderr "seeded: $message; the deck runs unseeded"
        write_text [file join $folder nodeset.spice] "* written by benches/seeded.tcl: the seed run found no point, so no node is set\n"
    } else {
        # measuring run: the deck unchanged, every node set to the seed's value
        set nodeset ".nodeset"
        dict for {node value} $point { append nodeset "\n+ v($node)=$value" }
        write_text [file join $folder nodeset.spice] "* written by benches/seeded.tcl from seed.log\n$nodeset\n"
    }
    set run_log [run_deck $folder run "the measuring run" [list [dict get $deck title] $includes \
        ".include nodeset.spice" [dict get $deck body] [dict get $deck control] .end ""]]
    if {[regexp -line {^Note: Transient op started} $run_log]} {
        puts stderr "seeded: the measuring run (run.sp in $folder) found its operating point only through ngspice's transient fallback, even from the seed's, so a node may be unsettled"
    }
    return [figures [dict get $deck measures] $run_log]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {$argc != 1} { seeded::refuse "usage: tclsh benches/seeded.tcl DECK" }
    if {[catch {seeded::run [lindex $argv 0]} pairs]} { seeded::refuse $pairs }
    foreach {name value} $pairs { puts "$name = $value" }
}
