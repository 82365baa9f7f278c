#!/usr/bin/env tclsh
# Loop gain of the M4 and M8 booster loops on a probed copy of the schematic (Tian's method)
# Run from the project root as: tclsh benches/probes/booster_loop.tcl ?--kit sg13g2? ?CORNER ...?
# The kit defaults to sky130 and the corners to tt and ff_cold_high.
package require Tcl 8.6
package require md5

source [file join [file dirname [file normalize [info script]]] .. .. tools bench.tcl]
source [file join [file dirname [file normalize [info script]]] .. seeded.tcl]

namespace eval crubs::probe {
    variable pi [expr {acos(-1.0)}]

    # loop name, booster instances whose gate is probed, and the net they leave
    variable loops {
        m4 {booster XMGB2 gate s2}
        m8 {booster XMGB4 gate s4}
    }

    variable schematic design/sky130/boosted_opamp.spice
    variable limits signoff/boosted_opamp_sky130.limits.toml
    variable bench benches/ac.sp
    variable report doc/sizing_sky130.md
    variable folder build/probes/booster_loop
    variable corners {tt ff_cold_high}
    variable sweep {dec 50 1e-6 1e10}

    # SG13G2 loads PSP through osdi and finds the ac bench's operating point
    # only after a seed run (benches/seeded.tcl), so its runs take both
    variable kit sky130
    variable kits {
        sky130 {schematic design/sky130/boosted_opamp.spice limits signoff/boosted_opamp_sky130.limits.toml
            report doc/sizing_sky130.md folder build/probes/booster_loop rescap {low high} seeded 0}
        sg13g2 {schematic design/sg13g2/boosted_opamp.spice limits signoff/boosted_opamp_sg13g2.limits.toml
            report doc/sizing_sg13g2.md folder build/probes/booster_loop_sg13g2 rescap {wcs bcs} seeded 1}
    }
}

proc crubs::probe::fail {message} {
    return -code error -errorcode {CRUBS PROBE} $message
}

# Probed copy

# Every finger of the booster takes its gate from probe_NAME, and a 0 V source
# and a 0 A source join that node to the original gate net, so the copy keeps
# its operating point and every impedance of the original.
proc crubs::probe::probed_copy {schematic copy loops} {
    set lines [split [crubs::bench::read_file $schematic] \n]
    dict for {loop probe} $loops {
        set booster [dict get $probe booster]
        set gate [dict get $probe gate]
        set edited 0
        for {set index 0} {$index < [llength $lines]} {incr index} {
            set line [lindex $lines $index]
            if {![regexp "^${booster}_\\d+\\s" $line]} continue
            set words [regexp -all -inline {\S+} $line]
            if {[lindex $words 2] ne $gate} {
                fail "$schematic: [lindex $words 0] has its gate on [lindex $words 2], not on $gate"
            }
            lset words 2 probe_$loop
            lset lines $index [join $words " "]
            incr edited
        }
        if {$edited == 0} { fail "$schematic: no instance of $booster" }
    }

    set end [lsearch -regexp $lines {^\.ends\M}]
    if {$end < 0} { fail "$schematic: no .ends" }
    set probes [list "* loop-gain probes: 0 V in series with each probed booster gate, 0 A into it"]
    dict for {loop probe} $loops {
        set gate [dict get $probe gate]
        lappend probes "Vprobe_$loop probe_$loop $gate dc 0 ac 0" "Iprobe_$loop 0 probe_$loop dc 0 ac 0"
    }
    set lines [linsert $lines $end {*}$probes]

    set header "* Probed copy of $schematic, written by benches/probes/booster_loop.tcl"
    file mkdir [file dirname $copy]
    set channel [open $copy w]
    puts -nonewline $channel [join [linsert $lines 0 $header] \n]
    close $channel
}

# Injections

# Two ac runs per loop inside instance INSTANCE: the voltage source driven,
# then the current source, each writing the probe node's voltage and the
# voltage source's current to NAME_voltage.txt and NAME_current.txt.
proc crubs::probe::control_lines {instance names sweep} {
    set lines {.control {set wr_singlescale} {set wr_vecnames}}
    foreach name $names {
        set voltage_source v.$instance.vprobe_$name
        set current_source i.$instance.iprobe_$name
        set saved "v($instance.probe_$name) i($voltage_source)"
        lappend lines "alter $voltage_source acmag=1" "ac $sweep" "wrdata ${name}_voltage.txt $saved" \
            "alter $voltage_source acmag=0" "alter $current_source acmag=1" "ac $sweep" \
            "wrdata ${name}_current.txt $saved" "alter $current_source acmag=0"
    }
    lappend lines .endc
    return [join $lines \n]
}

# Loop gain

proc crubs::probe::multiply {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc crubs::probe::divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    return [list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]]
}

# wrdata columns: frequency, then real and imaginary part of v(probe) and i(Vprobe)
proc crubs::probe::read_injection {path} {
    set rows {}
    foreach line [split [crubs::bench::read_file $path] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || ![string is double -strict [lindex $words 0]]} continue
        if {[llength $words] != 5} { fail "$path: a row has [llength $words] columns, not 5" }
        foreach word $words {
            if {![string is double -strict $word]} { fail "$path: '$word' is not a number" }
        }
        lappend rows $words
    }
    if {[llength $rows] < 2} { fail "$path: no sweep" }
    return $rows
}

# Tian's loop gain from the two injections, as rows {frequency real imaginary}.
# With Vprobe from the booster gate (+) to the gate net (-) and Iprobe into the
# booster gate, Q = 2 (i1 v2 - v1 i2) + v1 + i2 and T = Q / (1 - Q), where 1 is
# the voltage injection and 2 the current injection.
proc crubs::probe::loop_gain {voltage_path current_path} {
    set voltage_rows [read_injection $voltage_path]
    set current_rows [read_injection $current_path]
    if {[llength $voltage_rows] != [llength $current_rows]} {
        fail "$voltage_path and $current_path: sweeps of different lengths"
    }
    set gain {}
    foreach first $voltage_rows second $current_rows {
        lassign $first frequency v1r v1i i1r i1i
        lassign $second second_frequency v2r v2i i2r i2i
        if {abs($frequency - $second_frequency) > 1e-6 * $frequency} {
            fail "$voltage_path and $current_path: the sweeps differ at $frequency Hz"
        }
        set v1 [list $v1r $v1i]
        set i1 [list $i1r $i1i]
        set v2 [list $v2r $v2i]
        set i2 [list $i2r $i2i]
        lassign [multiply $i1 $v2] ar ai
        lassign [multiply $v1 $i2] br bi
        set q [list [expr {2 * ($ar - $br) + $v1r + $i2r}] [expr {2 * ($ai - $bi) + $v1i + $i2i}]]
        lassign [divide $q [list [expr {1 - [lindex $q 0]}] [expr {-[lindex $q 1]}]]] real imaginary
        lappend gain [list $frequency $real $imaginary]
    }
    return $gain
}

# Gain at the first frequency, and every unity crossing with its direction and
# margin. The phase is followed up from the first frequency, where a loop of
# negative feedback starts near 0 deg, and the margin is how far it stays from
# -180 deg or +180 deg, so a lead at a rising crossing counts like a lag.
proc crubs::probe::crossings {gain} {
    variable pi
    set previous [lindex $gain 0]
    lassign $previous frequency real imaginary
    set magnitude [expr {hypot($real, $imaginary)}]
    set phase [expr {atan2($imaginary, $real) * 180 / $pi}]
    set result [dict create gain_db [expr {20 * log10($magnitude)}] phase_deg $phase crossings {}]
    foreach row [lrange $gain 1 end] {
        lassign $row next_frequency next_real next_imaginary
        lassign [divide [lrange $row 1 2] [lrange $previous 1 2]] turn_real turn_imaginary
        set next_phase [expr {$phase + atan2($turn_imaginary, $turn_real) * 180 / $pi}]
        set next_magnitude [expr {hypot($next_real, $next_imaginary)}]
        if {($magnitude - 1.0) * ($next_magnitude - 1.0) < 0 || ($next_magnitude == 1.0 && $magnitude != 1.0)} {
            set fraction [expr {log($magnitude) / (log($magnitude) - log($next_magnitude))}]
            set crossing [expr {$frequency * pow($next_frequency / $frequency, $fraction)}]
            set crossing_phase [expr {$phase + $fraction * ($next_phase - $phase)}]
            dict lappend result crossings [dict create frequency_hz $crossing \
                phase_deg $crossing_phase margin_deg [expr {180.0 - abs($crossing_phase)}] \
                direction [expr {$next_magnitude < $magnitude ? "falling" : "rising"}]]
        }
        set previous $row
        set frequency $next_frequency
        set magnitude $next_magnitude
        set phase $next_phase
    }
    return $result
}

proc crubs::probe::frequency_text {frequency} {
    foreach {scale unit} {1e9 GHz 1e6 MHz 1e3 kHz 1 Hz 1e-3 mHz 1e-6 uHz} {
        if {$frequency >= $scale} break
    }
    return "[format %.4g [expr {$frequency / $scale}]] $unit"
}

# One loop's figures as "name = value" lines, then the notes on its crossings
proc crubs::probe::figure_lines {name figures} {
    set lines [list "${name}_loop_gain_db = [format %.2f [dict get $figures gain_db]]"]
    set crossings [dict get $figures crossings]
    lappend lines "${name}_loop_crossings = [llength $crossings]"
    foreach crossing $crossings {
        lappend lines "${name}_loop_crossover_mhz = [format %.4g [expr {[dict get $crossing frequency_hz] / 1e6}]]" \
            "${name}_loop_margin_deg = [format %.2f [dict get $crossing margin_deg]]"
    }
    if {[llength $crossings] > 1} {
        set notes {}
        foreach crossing $crossings {
            lappend notes "[dict get $crossing direction] at [frequency_text [dict get $crossing frequency_hz]]\
                (phase [format %+.1f [dict get $crossing phase_deg]] deg)"
        }
        lappend lines "note: the $name loop crosses unity [llength $crossings] times: [join $notes {, }]"
    }
    if {abs([dict get $figures phase_deg]) > 90} {
        lappend lines "note: the $name loop starts at [format %.1f [dict get $figures phase_deg]] deg, so it is not negative feedback there"
    }
    foreach crossing $crossings {
        if {[dict get $crossing direction] eq "falling" && [dict get $crossing margin_deg] <= 0} {
            lappend lines "note: the $name loop has no margin at [frequency_text [dict get $crossing frequency_hz]]"
        }
    }
    if {[llength $crossings] == 0} {
        lappend lines "note: the $name loop never crosses unity in the sweep"
    }
    return $lines
}

# The sizing report's booster-loop figures at a corner, as "name = value" lines
proc crubs::probe::sizing_lines {report corner names} {
    if {![file readable $report]} { return [list "note: $report not found, no sizing figures"] }
    set text [crubs::bench::read_file $report]
    if {![regexp {\n## Booster loops\n(.*?)\n## } $text -> section]} {
        return [list "note: $report has no Booster loops section"]
    }
    set table [lsearch -all -inline [split $section \n] {|*}]
    set header [lmap cell [split [string trim [lindex $table 0] |] |] { string trim $cell }]
    set row [lsearch -inline -regexp $table "^\\|\\s*$corner\\s*\\|"]
    if {$row eq ""} { return [list "note: $report has no booster-loop row for $corner"] }
    set cells [lmap cell [split [string trim $row |] |] { string trim $cell }]
    set lines {}
    foreach name $names {
        set column [lsearch -glob $header "[string toupper $name] loop*"]
        if {$column < 0 || ![regexp {^(\S+), (\S+)$} [lindex $cells $column] -> frequency margin]} {
            lappend lines "note: $report gives no $name loop at $corner"
            continue
        }
        lappend lines "${name}_sizing_crossover_mhz = $frequency" "${name}_sizing_margin_deg = $margin"
    }
    return $lines
}

# Kit run

proc crubs::probe::use_kit {name} {
    variable kits
    variable kit
    variable schematic
    variable limits
    variable report
    variable folder
    if {![dict exists $kits $name]} { fail "no kit '$name' (kits: [join [dict keys $kits] {, }])" }
    set kit $name
    foreach key {schematic limits report folder} { set $key [dict get $kits $name $key] }
}

# The seed of the bench's "* seed:" lines, then op, on the schematic itself,
# where Newton converges and on the probed copy it did not: every node
# voltage that it prints, less the device models' inner nodes, as a .nodeset
# file in the run's folder. The probe nodes get none, because their 0 V
# sources set them and ngspice reads "probe" in a .nodeset as its own keyword.
proc crubs::probe::seed_nodeset {text run_folder control arguments} {
    variable bench
    variable schematic
    set commands [regexp -all -inline -line {^\*\s*seed:\s*(.*)$} $text]
    set commands [lmap {line command} $commands { string trim $command }]
    if {[llength $commands] == 0} { fail "$bench: no '* seed:' line to seed the operating point with" }
    set seed_control [join [list .control {*}$commands op "print all" .endc] \n]
    set seed_folder [file join $run_folder seed]
    crubs::bench::run $bench $seed_folder {*}$arguments -cell $schematic \
        -replace [dict create $control $seed_control]

    set log [file join $seed_folder run.log]
    set log_text [crubs::bench::read_file $log]
    if {[catch {seeded::parse_point $log $log_text} point]} { fail $point }
    set nodeset ".nodeset"
    dict for {node value} $point {
        if {[string first # $node] < 0} { append nodeset "\n+ v($node)=$value" }
    }
    set path [file normalize [file join $run_folder nodeset.spice]]
    set channel [open $path w]
    puts $channel "* written by benches/probes/booster_loop.tcl from seed/run.log\n$nodeset"
    close $channel
    return $path
}

# The probe's run, seeded, must find its point by Newton or gmin stepping:
# ngspice's transient operating point leaves the servo's 1 F capacitor
# unsettled and the amplifier off its point. The seed itself may take the
# transient fallback, which the bench's seed lines let run 2 ms.
proc crubs::probe::stepped_check {log text} {
    if {[regexp -line {^Note: Transient op started} $text]} {
        fail "$log: ngspice found the operating point only by its transient operating point"
    }
}

proc crubs::probe::run_corner {corner_name copy} {
    variable limits
    variable bench
    variable folder
    variable loops
    variable sweep
    variable kits
    variable kit

    set corner [crubs::bench::corner $limits $corner_name [dict get $kits $kit rescap]]

    # the ac bench with no drive of its own and the probe's injections in
    # place of its measures
    set text [crubs::bench::read_file $bench]
    if {![regexp -line {^Vdrive .*$} $text drive]} { fail "$bench: no Vdrive line" }
    if {![regexp {\.control\n.*?\.endc} $text control]} { fail "$bench: no .control block" }
    set quiet_drive [regsub {\s+ac\s+\S+} $drive ""]
    set replace [dict create $drive $quiet_drive $control [control_lines xdut [dict keys $loops] $sweep]]

    set run_folder [file join $folder $corner_name]
    file delete -force $run_folder
    set arguments [list -cell $copy \
        -parameters [dict create vdd [dict get $corner vdd] ibias [dict get $corner ibias]] \
        -temperature [dict get $corner temp]]
    if {$kit eq "sky130"} {
        lappend arguments -models [crubs::bench::corner_models $corner]
    } else {
        lappend arguments -models [crubs::bench::sg13g2_models \
            [dict get $corner process] [dict get $corner res] [dict get $corner cap]] \
            -spiceinit [crubs::bench::sg13g2_spiceinit]
    }
    if {[dict get $kits $kit seeded]} {
        set nodeset [seed_nodeset $text $run_folder $control $arguments]
        lappend arguments -before [list ".include $nodeset"]
    }
    crubs::bench::run $bench $run_folder {*}$arguments -replace $replace
    if {[dict get $kits $kit seeded]} {
        set log [file join $run_folder run.log]
        stepped_check $log [crubs::bench::read_file $log]
    }

    set figures [dict create]
    foreach name [dict keys $loops] {
        set gain [loop_gain [file join $run_folder ${name}_voltage.txt] [file join $run_folder ${name}_current.txt]]
        write_gain [file join $run_folder ${name}_loop_gain.txt] $gain
        dict set figures $name [crossings $gain]
    }
    return [list $corner $figures]
}

# frequency, magnitude in dB and phase in deg, for a plot
proc crubs::probe::write_gain {path gain} {
    variable pi
    set channel [open $path w]
    puts $channel "# frequency_hz magnitude_db phase_deg"
    foreach row $gain {
        lassign $row frequency real imaginary
        puts $channel [format "%.6e %.4f %.3f" $frequency [expr {20 * log10(hypot($real, $imaginary))}] \
            [expr {atan2($imaginary, $real) * 180 / $pi}]]
    }
    close $channel
}

proc crubs::probe::run_name {} {
    variable schematic
    set commit unknown
    catch { set commit [exec git rev-parse --short HEAD] }
    set state committed
    catch {
        if {[exec git status --porcelain -- $schematic] ne ""} { set state "not as committed" }
    }
    set digest [string tolower [md5::md5 -hex -file $schematic]]
    set version unknown
    catch { exec ngspice --version } version_text
    regexp {ngspice-\S+} $version_text version
    return "booster_loop probe of $schematic ($state, commit $commit, md5 $digest), $version,\
        [clock format [clock seconds] -format {%Y-%m-%d %H:%M:%S}]"
}

proc crubs::probe::main {arguments} {
    variable schematic
    variable folder
    variable loops
    variable corners
    variable report

    if {[lindex $arguments 0] eq "--kit"} {
        if {[llength $arguments] < 2} { fail "--kit needs a kit name" }
        use_kit [lindex $arguments 1]
        set arguments [lrange $arguments 2 end]
    }
    if {[llength $arguments] > 0} { set corners $arguments }
    file mkdir $folder
    set copy [file join $folder boosted_opamp_probed.spice]
    probed_copy $schematic $copy $loops

    set lines [list "# [run_name]" \
        "# Tian's two-injection loop gain at the gates of MGB2 (m4) and MGB4 (m8), sizing figures from $report"]
    puts [join $lines \n]
    foreach corner_name $corners {
        set started [clock seconds]
        set first [llength $lines]
        lassign [run_corner $corner_name $copy] corner figures
        lappend lines "" "corner $corner_name (process [dict get $corner process], vdd [dict get $corner vdd] V,\
            [dict get $corner temp] C, ibias [dict get $corner ibias] A, [expr {[clock seconds] - $started}] s)"
        dict for {name loop_figures} $figures {
            lappend lines {*}[figure_lines $name $loop_figures]
        }
        lappend lines {*}[sizing_lines $report $corner_name [dict keys $loops]]
        puts [join [lrange $lines $first end] \n]
    }

    set channel [open [file join $folder figures.txt] w]
    puts $channel [join $lines \n]
    close $channel
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    crubs::bench::script_main booster_loop crubs::probe::main $argv
}
