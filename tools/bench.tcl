# Runs one of the benches in benches/ with plain ngspice, outside signoff:
# on the macromodel cases of tests/cases/macromodels (no kit) and, for the
# probes and the runs with a node started at a rail, on a schematic at one
# corner of a locked limits file. The deck is assembled as signoff assembles
# its own (title, parameters, models, the cell's netlist, the bench's lines),
# and every "name = number" line that ngspice prints is returned.
#
#   crubs::bench::run DECK FOLDER ?options?
#     -cell FILE        netlist that defines boosted_opamp (required)
#     -parameters DICT  .param values, at least vdd and ibias
#     -models LINES     lines that load the models (none for a macromodel)
#     -temperature T    .temp
#     -before LINES     lines placed before the bench's own (.ic, say)
#     -replace DICT     exact text of the bench -> its replacement in this run
#     -may_fail NAMES   measures that may fail, as a bench's may_fail in the
#                       sign-off configuration; any other failed measure fails
#     -post COMMAND     a post script, run from the current folder after
#                       ngspice with SIGNOFF_DIR (FOLDER) and SIGNOFF_CORNER
#                       set, whose printed figures are added
#     -corner NAME      for SIGNOFF_CORNER
#     -spiceinit LINES  lines added to the run's .spiceinit (the kit's osdi)
#   returns a dict name -> list of printed values, in printed order
#
#   crubs::bench::corner LIMITS_FILE NAME ?RESCAP_NAMES?
#     the corner's process, vdd, temp and ibias, and res and cap (nominal
#     where the corner names none), from a locked limits file; res and cap
#     must be one of RESCAP_NAMES, low and high by default (sky130)
#   crubs::bench::sky130_models PROCESS ?RES CAP?
#     the lines that load the kit's models at a process corner, with the
#     resistor and capacitor corners as signoff loads them
#   crubs::bench::corner_models CORNER
#     the same for a corner that crubs::bench::corner returned
#   crubs::bench::sg13g2_models PROCESS ?RES CAP?
#     the lines that load SG13G2's hv MOS, resistor and MIM models at a
#     corner, with res and cap as wcs, bcs or nominal
#   crubs::bench::sg13g2_spiceinit
#     the osdi lines that SG13G2's PSP models need in .spiceinit

namespace eval crubs::bench {}

proc crubs::bench::fail {message} {
    return -code error -errorcode {CRUBS BENCH} $message
}

proc crubs::bench::read_file {path} {
    if {![file readable $path]} { fail "$path: not found" }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc crubs::bench::run {deck folder args} {
    set options [dict create -cell "" -parameters {} -models {} -temperature "" \
        -before {} -replace {} -may_fail {} -post "" -corner "" -spiceinit {}]
    foreach {key value} $args {
        if {![dict exists $options $key]} { fail "bench run: unknown option $key" }
        dict set options $key $value
    }
    dict with options {}
    if {${-cell} eq ""} { fail "bench run: no -cell" }
    if {![file readable ${-cell}]} { fail "${-cell}: not found" }
    foreach name {vdd ibias} {
        if {![dict exists ${-parameters} $name]} { fail "bench run: no parameter $name" }
    }
    set lines [split [read_file $deck] \n]
    set title [lindex $lines 0]
    set body [join [lrange $lines 1 end] \n]
    dict for {old new} ${-replace} {
        if {[string first $old $body] < 0} { fail "$deck: the text to replace, '$old', is not in the bench" }
        set body [string map [list $old $new] $body]
    }

    file mkdir $folder
    set text [list $title]
    dict for {name value} ${-parameters} { lappend text ".param $name=$value" }
    if {${-temperature} ne ""} { lappend text ".temp ${-temperature}" }
    lappend text {*}${-models}
    lappend text ".include [file normalize ${-cell}]"
    lappend text {*}${-before}
    lappend text $body
    set run [file join $folder run.sp]
    set log [file join $folder run.log]
    set channel [open $run w]
    puts $channel [join $text \n]
    close $channel

    # one thread per ngspice run
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1"
    foreach line ${-spiceinit} { puts $channel $line }
    close $channel

    set here [pwd]
    cd $folder
    set status [catch {exec env OMP_NUM_THREADS=1 ngspice -b run.sp >& run.log} message]
    cd $here
    set output [read_file $log]

    # a failed measure prints "Error: measure NAME ..." and then its own line
    # ending in "failed!"; only those of may_fail are allowed
    set errors {}
    foreach line [split $output \n] {
        if {[regexp {^\s*Error: measure\s+(\w+)} $line -> name]} {
            if {$name ni ${-may_fail}} { lappend errors "measure $name failed and is not in may_fail" }
            continue
        }
        if {[regexp {^\s*meas\s.*failed!\s*$} $line]} continue
        if {[regexp {^\s*(Error|ERROR)|[Ee]rror on line} $line]} { lappend errors [string trim $line] }
    }
    if {[llength $errors]} { fail "$log: ngspice error: [lindex $errors 0]" }
    if {$status} { fail "$log: ngspice failed ($message)" }
    set figures [figures $output]

    if {${-post} ne ""} {
        set ::env(SIGNOFF_DIR) [file normalize $folder]
        set ::env(SIGNOFF_CORNER) ${-corner}
        set post_status [catch {exec {*}${-post} 2>@1} post_output]
        unset ::env(SIGNOFF_DIR) ::env(SIGNOFF_CORNER)
        if {$post_status} { fail "$deck: post script '${-post}' failed: $post_output" }
        dict for {name values} [figures $post_output] {
            foreach value $values { dict lappend figures $name $value }
        }
    }
    return $figures
}

# "name = number" lines, as meas and print write them
proc crubs::bench::figures {text} {
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]
            && [string is double -strict $value]} {
            dict lappend figures $name $value
        }
    }
    return $figures
}

# A corner of a locked limits file: dict name process vdd temp ibias
proc crubs::bench::corner {limits name {rescap_names {low high}}} {
    set text [read_file $limits]
    set found {}
    set inside 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            if {$inside} { lappend found $current }
            set inside [expr {$line eq {[[corner]]}}]
            set current [dict create]
            continue
        }
        if {!$inside} continue
        foreach key {name process} {
            if {[regexp "^$key\\s*=\\s*\"(\[^\"\]+)\"" $line -> value]} { dict set current $key $value }
        }
        foreach key {vdd temp} {
            if {[regexp "^$key\\s*=\\s*(\\S+)" $line -> value]} { dict set current $key $value }
        }
        foreach key {res cap} {
            if {[regexp "^$key\\s*=\\s*\"(\[^\"\]+)\"" $line -> value]} { dict set current $key $value }
        }
        if {[regexp {ibias\s*=\s*([^,\s\}]+)} $line -> value]} { dict set current ibias $value }
    }
    if {$inside} { lappend found $current }
    foreach corner $found {
        if {[dict exists $corner name] && [dict get $corner name] eq $name} {
            foreach key {process vdd temp ibias} {
                if {![dict exists $corner $key]} { fail "$limits: corner $name has no $key" }
            }
            foreach key {vdd temp ibias} {
                if {![string is double -strict [dict get $corner $key]]} {
                    fail "$limits: corner $name: $key '[dict get $corner $key]' is not a number"
                }
            }
            foreach key {res cap} {
                if {![dict exists $corner $key]} { dict set corner $key nominal }
                if {[dict get $corner $key] ni [list nominal {*}$rescap_names]} {
                    fail "$limits: corner $name: $key '[dict get $corner $key]' is not [join $rescap_names { or }]"
                }
            }
            return $corner
        }
    }
    fail "$limits: no corner '$name'"
}

# The kit's models at a process corner: the combined library's own section,
# with the resistor and capacitor parameters of the corner's res and cap
# where those are not nominal, as signoff loads them (the MIM capacitor's
# density and side extension move with cap by about 12 %)
proc crubs::bench::sky130_models {process {res nominal} {cap nominal}} {
    if {![info exists ::env(PDK_ROOT)]} { fail "PDK_ROOT is not set" }
    set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file readable $library]} { fail "$library: not found" }
    if {$res eq "nominal" && $cap eq "nominal"} { return [list ".lib $library $process"] }
    if {$res eq "nominal" || $cap eq "nominal"} { fail "res $res with cap $cap: the kit has no such rescap corner" }
    set directory [file dirname $library]
    set text [read_file $library]
    if {![regexp "\n\\.lib $process\n(.*?)\n\\.endl $process" $text -> body]} { fail "$library: no section $process" }
    set lines {}
    foreach line [split $body \n] {
        if {[regexp {^\.include\s+(\S+)} $line -> path]} {
            set path [string map [list parameters_res_nom parameters_res_$res parameters_cap_nom parameters_cap_$cap \
                res_typical__cap_typical res_${res}__cap_$cap] $path]
            set path [file join $directory $path]
            if {![file readable $path]} { fail "$path: not found" }
            lappend lines ".include $path"
        } elseif {[string match .param* $line]} {
            lappend lines $line
        }
    }
    return $lines
}

proc crubs::bench::corner_models {corner} {
    return [sky130_models [dict get $corner process] [dict get $corner res] [dict get $corner cap]]
}

# The same lines as signoff loads for SG13G2, less the libraries that the
# op-amp does not use (lv MOS, HBT, diodes and the bond pad)
proc crubs::bench::sg13g2_models {process {res nominal} {cap nominal}} {
    if {![info exists ::env(PDK_ROOT)]} { fail "PDK_ROOT is not set" }
    set directory [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    foreach {what value} [list process $process res $res cap $cap] {
        if {![regexp {^\w+$} $value]} { fail "SG13G2 models: $what '$value' is not a corner name" }
    }
    set lines {}
    foreach {file section} [list cornerMOShv.lib mos_$process \
            cornerRES.lib res_[expr {$res eq "nominal" ? "typ" : $res}] \
            cornerCAP.lib cap_[expr {$cap eq "nominal" ? "typ" : $cap}]] {
        set library [file join $directory $file]
        if {![regexp -nocase -line "^\\.lib\\s+$section\\s*\$" [read_file $library]]} {
            fail "$library: no section $section"
        }
        lappend lines ".lib $library $section"
    }
    return $lines
}

proc crubs::bench::sg13g2_spiceinit {} {
    if {![info exists ::env(PDK_ROOT)]} { fail "PDK_ROOT is not set" }
    set lines {}
    foreach name {psp103 psp103_nqs r3_cmc mosvar} {
        set path [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi $name.osdi]
        if {![file readable $path]} { fail "$path: not found" }
        lappend lines "osdi $path"
    }
    return $lines
}

# Entry point of a probe script: runs MAIN on the arguments; a refusal of a
# probe or of this runner exits 2 with its message, anything else exits 4
# with its errorInfo
proc crubs::bench::script_main {name main arguments} {
    if {[catch {{*}$main $arguments} message options]} {
        if {[dict get $options -errorcode] in {{CRUBS PROBE} {CRUBS BENCH}}} {
            puts stderr "$name: $message"
            exit 2
        }
        puts stderr [dict get $options -errorinfo]
        exit 4
    }
}
