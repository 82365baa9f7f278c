# The booster-loop probe (benches/probes/booster_loop.tcl) on loops whose answer is known
source tests/helpers.tcl
source benches/probes/booster_loop.tcl

namespace eval booster_loop_probe_test {
    variable folder build/tests/booster_loop
    variable pi [expr {acos(-1.0)}]
}

# The case deck with the probe's own injections, run in its own folder
proc booster_loop_probe_test::run_case {deck name} {
    variable folder
    set run_folder [file join $folder $name]
    file delete -force $run_folder
    file mkdir $run_folder
    set text [read_text $deck]
    set control [crubs::probe::control_lines xloop [list $name] $crubs::probe::sweep]
    if {![regsub {\n\.end\s*$} $text "\n$control\n.end\n" text]} { error "$deck: no .end at its end" }
    write_text [file join $run_folder deck.sp] $text
    write_text [file join $run_folder .spiceinit] "set num_threads=1\n"
    set log [file join $run_folder ngspice.log]
    if {[catch {exec env OMP_NUM_THREADS=1 sh -c {cd "$1" && ngspice -b deck.sp} sh $run_folder >& $log} message]} {
        error "ngspice failed on $deck ($message), see $log"
    }
    return [crubs::probe::loop_gain [file join $run_folder ${name}_voltage.txt] \
        [file join $run_folder ${name}_current.txt]]
}

proc booster_loop_probe_test::known_loop {} {
    if {[auto_execok ngspice] eq ""} { error "ngspice is not on the path" }
    set figures [crubs::probe::crossings [run_case tests/cases/booster_loop/known_loop.spice known]]

    # hand figures of T = 1000 / ((1 + jf/1 kHz) (1 + jf/5 MHz) (1 + jf/2 MHz))
    set crossings [dict get $figures crossings]
    assert {[llength $crossings] == 1} "the known loop crosses unity [llength $crossings] times, not once"
    set crossing [lindex $crossings 0]
    set frequency [dict get $crossing frequency_hz]
    set margin [dict get $crossing margin_deg]
    assert {abs([dict get $figures gain_db] - 60.0) < 0.2} \
        "the known loop's gain is [format %.2f [dict get $figures gain_db]] dB, not 60 dB"
    assert {[relative_error $frequency 0.8979e6] < 0.02} \
        "the known loop crosses over at [format %.4f [expr {$frequency / 1e6}]] MHz, the hand figure is 0.8979 MHz"
    assert {[relative_error $margin 55.70] < 0.02} \
        "the known loop's margin is [format %.2f $margin] deg, the hand figure is 55.70 deg"
    assert {abs([dict get $crossing phase_deg] + 124.30) < 1.0} \
        "the known loop's phase at crossover is [format %.2f [dict get $crossing phase_deg]] deg, the hand figure is -124.30 deg"
    assert {[dict get $crossing direction] eq "falling"} "the known loop's crossing is [dict get $crossing direction]"
}

# T = 2 (1 + jf/10)^2 / ((1 + jf) (1 + jf/100) (1 + jf/1000)), which falls
# through unity near 2 Hz, rises near 50 Hz and falls again near 2 kHz
proc booster_loop_probe_test::notched {frequency} {
    set numerator {2.0 0.0}
    foreach zero {10 10} {
        set numerator [crubs::probe::multiply $numerator [list 1.0 [expr {$frequency / $zero}]]]
    }
    set denominator {1.0 0.0}
    foreach pole {1 100 1000} {
        set denominator [crubs::probe::multiply $denominator [list 1.0 [expr {$frequency / $pole}]]]
    }
    return [crubs::probe::divide $numerator $denominator]
}

proc booster_loop_probe_test::notched_magnitude {frequency} {
    lassign [notched $frequency] real imaginary
    return [expr {hypot($real, $imaginary)}]
}

# the unity crossing of the notched loop between low and high, by bisection
proc booster_loop_probe_test::notched_unity {low high} {
    set rising [expr {[notched_magnitude $high] > 1.0}]
    for {set step 0} {$step < 100} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        set above [expr {[notched_magnitude $middle] > 1.0}]
        if {$above == $rising} { set high $middle } else { set low $middle }
    }
    return [expr {sqrt($low * $high)}]
}

proc booster_loop_probe_test::every_crossing {} {
    variable pi
    set gain {}
    for {set point 0} {$point <= 300} {incr point} {
        set frequency [expr {10 ** (-2 + $point / 50.0)}]
        lappend gain [list $frequency {*}[notched $frequency]]
    }
    set crossings [dict get [crubs::probe::crossings $gain] crossings]
    assert {[llength $crossings] == 3} "found [llength $crossings] crossings of the notched loop, not 3"

    foreach crossing $crossings direction {falling rising falling} range {{1 10} {10 100} {1000 10000}} {
        set expected [notched_unity {*}$range]
        lassign [notched $expected] real imaginary
        set phase [expr {atan2($imaginary, $real) * 180 / $pi}]
        set frequency [dict get $crossing frequency_hz]
        assert {[dict get $crossing direction] eq $direction} \
            "the crossing at [format %.4g $frequency] Hz is [dict get $crossing direction], not $direction"
        assert {[relative_error $frequency $expected] < 0.02} \
            "a crossing at [format %.4g $frequency] Hz, the loop crosses at [format %.4g $expected] Hz"
        assert {abs([dict get $crossing margin_deg] - (180.0 - abs($phase))) < 0.5} \
            "the margin at [format %.4g $frequency] Hz is [format %.2f [dict get $crossing margin_deg]] deg, the phase there is [format %.2f $phase] deg"
    }
}

# The copy moves every booster finger's gate to its probe node and changes nothing else
proc booster_loop_probe_test::probed_copy {{schematic ""}} {
    variable folder
    if {$schematic eq ""} { set schematic $crubs::probe::schematic }
    set copy [file join $folder [file tail [file dirname $schematic]]_probed.spice]
    crubs::probe::probed_copy $schematic $copy $crubs::probe::loops
    set original [split [read_text $schematic] \n]

    set restored {}
    set probes {}
    set moved 0
    foreach line [lrange [split [read_text $copy] \n] 1 end] {
        if {[regexp {^[VI]probe_} $line]} { lappend probes $line; continue }
        if {[regexp {^\* loop-gain probes} $line]} continue
        if {[regexp {^XMGB([24])_\d+ \S+ (\S+) } $line -> number gate]} {
            set expected [expr {$number == 2 ? "probe_m4" : "probe_m8"}]
            assert {$gate eq $expected} "[lindex $line 0] has its gate on $gate in the copy, not on $expected"
            set line [string map [list " $gate " [expr {$number == 2 ? " s2 " : " s4 "}]] $line]
            incr moved
        }
        lappend restored $line
    }
    assert {$moved > 1} "the copy moves the gates of $moved booster fingers"
    assert {$restored eq $original} "the probed copy differs from $schematic in more than the probed gates"
    set wanted {
        {Vprobe_m4 probe_m4 s2 dc 0 ac 0} {Iprobe_m4 0 probe_m4 dc 0 ac 0}
        {Vprobe_m8 probe_m8 s4 dc 0 ac 0} {Iprobe_m8 0 probe_m8 dc 0 ac 0}
    }
    assert {[lsort $probes] eq [lsort $wanted]} "the probe sources in the copy are: [join $probes {; }]"
}

# SG13G2: the kit's models and osdi lines, its corners' wcs and bcs, and the
# seed that finds the ac bench's operating point
proc booster_loop_probe_test::sg13g2_models {} {
    set directory $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
    set lines [crubs::bench::sg13g2_models ss wcs wcs]
    set wanted [list ".lib $directory/cornerMOShv.lib mos_ss" ".lib $directory/cornerRES.lib res_wcs" \
        ".lib $directory/cornerCAP.lib cap_wcs"]
    assert {$lines eq $wanted} "the models of ss with wcs are: [join $lines {; }]"
    set lines [crubs::bench::sg13g2_models tt]
    assert {[lindex $lines 1] eq ".lib $directory/cornerRES.lib res_typ" && [lindex $lines 2] eq ".lib $directory/cornerCAP.lib cap_typ"} \
        "nominal res and cap load: [join [lrange $lines 1 2] {; }]"
    expect_error "$directory/cornerMOShv.lib: no section mos_xx" { crubs::bench::sg13g2_models xx }
    expect_error "$directory/cornerCAP.lib: no section cap_high" { crubs::bench::sg13g2_models ss wcs high }
    expect_error {SG13G2 models: process 'tt mos_ss' is not a corner name} { crubs::bench::sg13g2_models {tt mos_ss} }
    set osdi [crubs::bench::sg13g2_spiceinit]
    assert {[llength $osdi] == 4 && [string match "osdi $::env(PDK_ROOT)/ihp-sg13g2/*/psp103.osdi" [lindex $osdi 0]]} \
        "the osdi lines are: [join $osdi {; }]"
}

proc booster_loop_probe_test::sg13g2_corners {} {
    set limits signoff/boosted_opamp_sg13g2.limits.toml
    foreach {name res} {tt nominal ss_hot_low wcs ff_cold_high bcs} {
        set corner [crubs::bench::corner $limits $name {wcs bcs}]
        assert {[dict get $corner res] eq $res && [dict get $corner cap] eq $res} \
            "$name: res [dict get $corner res] and cap [dict get $corner cap], the limits say $res"
    }
    expect_error "$limits: corner ss_hot_low: res 'wcs' is not low or high" { crubs::bench::corner $limits ss_hot_low }
    expect_error {signoff/boosted_opamp_sky130.limits.toml: corner ss_hot_low: res 'high' is not wcs or bcs} {
        crubs::bench::corner signoff/boosted_opamp_sky130.limits.toml ss_hot_low {wcs bcs}
    }
}

# a line of -spiceinit reaches ngspice, and without it the file is as before
proc booster_loop_probe_test::spiceinit_lines {} {
    variable folder
    set arguments [list -cell tests/cases/macromodels/single_pole.spice \
        -parameters {vdd 3.3 ibias 10e-6} -may_fail {ugf_mhz pm_deg}]
    set figures [crubs::bench::run benches/ac.sp $folder/spiceinit {*}$arguments \
        -spiceinit {{echo spiceinit_mark = 7}}]
    assert {[dict exists $figures spiceinit_mark] && [dict get $figures spiceinit_mark] == 7} \
        "ngspice did not run the added .spiceinit line (printed: [dict keys $figures])"
    crubs::bench::run benches/ac.sp $folder/plain {*}$arguments
    assert {[read_text $folder/plain/.spiceinit] eq "set num_threads=1\n"} \
        "without -spiceinit the .spiceinit is: [read_text $folder/plain/.spiceinit]"
}

proc booster_loop_probe_test::kit_choice {} {
    try {
        crubs::probe::use_kit sg13g2
        assert {$crubs::probe::schematic eq "design/sg13g2/boosted_opamp.spice"} "sg13g2 probes $crubs::probe::schematic"
        assert {$crubs::probe::report eq "doc/sizing_sg13g2.md"} "sg13g2 reads $crubs::probe::report"
        expect_error {no kit 'nokit' (kits: sky130, sg13g2)} { crubs::probe::use_kit nokit }
        assert {$crubs::probe::kit eq "sg13g2"} "a refused kit changed the kit to $crubs::probe::kit"
    } finally {
        crubs::probe::use_kit sky130
    }
    assert {$crubs::probe::schematic eq "design/sky130/boosted_opamp.spice"} "sky130 probes $crubs::probe::schematic"
}

proc booster_loop_probe_test::seed_refusals {} {
    variable folder
    expect_error {benches/ac.sp: no '* seed:' line to seed the operating point with} {
        crubs::probe::seed_nodeset "* title\nVdrive drive 0 dc 0 ac 1\n" $folder/unseeded {} {}
    }
    expect_error {run.log: ngspice found the operating point only by its transient operating point} {
        crubs::probe::stepped_check run.log "Warning: source stepping failed\nNote: Transient op started\n"
    }
    crubs::probe::stepped_check run.log "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
}

# the whole probe at tt on the SG13G2 schematic: the seed finds the point
# by gmin stepping, and both loops cross over between 1 MHz and 100 MHz
proc booster_loop_probe_test::sg13g2_run {} {
    variable folder
    if {[auto_execok ngspice] eq ""} { error "ngspice is not on the path" }
    try {
        crubs::probe::use_kit sg13g2
        set crubs::probe::folder $folder/sg13g2
        set copy $folder/sg13g2/boosted_opamp_probed.spice
        crubs::probe::probed_copy $crubs::probe::schematic $copy $crubs::probe::loops
        lassign [crubs::probe::run_corner tt $copy] corner figures
    } finally {
        crubs::probe::use_kit sky130
    }
    foreach name {m4 m8} {
        set crossing [lindex [dict get $figures $name crossings] end]
        assert {$crossing ne ""} "the SG13G2 $name loop never crosses unity"
        set crossover [expr {[dict get $crossing frequency_hz] / 1e6}]
        set margin [dict get $crossing margin_deg]
        assert {$crossover > 1 && $crossover < 100} "the SG13G2 $name loop crosses over at $crossover MHz"
        assert {$margin > 45} "the SG13G2 $name loop has $margin deg of margin"
    }
    assert {![string match "*Transient op started*" [read_text $folder/sg13g2/tt/run.log]]} \
        "the SG13G2 probe run, seeded, still needed ngspice's transient operating point"
}

test booster_loop_probe_known_loop { booster_loop_probe_test::known_loop }
test booster_loop_probe_every_crossing { booster_loop_probe_test::every_crossing }
test booster_loop_probe_copy { booster_loop_probe_test::probed_copy }
test booster_loop_probe_sg13g2_copy { booster_loop_probe_test::probed_copy design/sg13g2/boosted_opamp.spice }
test booster_loop_probe_sg13g2_models { booster_loop_probe_test::sg13g2_models }
test booster_loop_probe_sg13g2_corners { booster_loop_probe_test::sg13g2_corners }
test booster_loop_probe_spiceinit_lines { booster_loop_probe_test::spiceinit_lines }
test booster_loop_probe_kit_choice { booster_loop_probe_test::kit_choice }
test booster_loop_probe_seed_refusals { booster_loop_probe_test::seed_refusals }
test booster_loop_probe_sg13g2_run { booster_loop_probe_test::sg13g2_run }
