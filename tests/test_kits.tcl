# Kit files: both load, their corners are the locked ones, their capacitor units match the models, bad files are refused by line
source sizer/errors.tcl
source sizer/kit.tcl
source tests/helpers.tcl

namespace eval kit_tests {}

# [[corner]] blocks of a limits file -> name {process P temperature T vdd V}
proc kit_tests::locked_corners {path} {
    set corners {}
    set name ""
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        set line [string trim $line]
        if {[string index $line 0] eq "\["} {
            if {$name ne ""} { dict set corners $name $corner }
            set name ""
            set inside [expr {$line eq {[[corner]]}}]
            set corner {}
            continue
        }
        if {![info exists inside] || !$inside || $line eq "" || [string index $line 0] eq "#"} continue
        if {![regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
            error "$path:$number: unreadable line '$line'"
        }
        set value [string trim $value \"]
        switch $key {
            name { set name $value }
            process { dict set corner process $value }
            temp { dict set corner temperature $value }
            vdd { dict set corner vdd $value }
        }
    }
    if {$name ne ""} { dict set corners $name $corner }
    return $corners
}

# The unit capacitance of a kit's capacitor entry, in pF
proc kit_tests::unit_picofarads {kit} {
    set capacitor [dict get [crubs::kit::load $kit] capacitor]
    set side [expr {[dict get $capacitor unit_side] + [dict get $capacitor side_extension]}]
    return [expr {[dict get $capacitor density] * $side ** 2 * 1e12}]
}

namespace eval kit_tests {

test kits_corners_are_the_locked_ones {
    foreach kit {sky130 sg13g2} {
        set settings [crubs::kit::load $kit]
        set locked [kit_tests::locked_corners signoff/boosted_opamp_$kit.limits.toml]
        assert {[dict size $locked] == 7} "signoff/boosted_opamp_$kit.limits.toml: [dict size $locked] corners read"
        assert {[lsort [dict keys $locked]] eq [lsort [dict keys [dict get $settings corners]]]} \
            "$kit: kit corners [dict keys [dict get $settings corners]], locked [dict keys $locked]"
        dict for {name corner} $locked {
            foreach key {process temperature vdd} {
                set want [dict get $corner $key]
                set have [dict get $settings corners $name $key]
                assert {$want eq $have || ([string is double $want] && $want == $have)} \
                    "$kit corner $name: $key is $have in the kit file, $want in the locked limits"
            }
        }
    }
}

# every instance carries an explicit length, because SG13G2's default is below the valid range
test kits_instances_name_their_length {
    foreach kit {sky130 sg13g2} {
        dict for {name device} [dict get [crubs::kit::load $kit] devices] {
            assert {[string match "* l={length}*" [dict get $device instance]]} "$kit $name: no l= in the instance"
        }
    }
}

test kits_sky130_uses_the_combined_library {
    set library [dict get [crubs::kit::load sky130] library]
    assert {[string match "*/libs.tech/combined/sky130.lib.spice" $library]} "sky130 library is $library"
}

# 2 fF/um2 on a 15 um unit grown by 0.15 um each side; the corner test below
# holds the same figure against ngspice
test kits_sky130_capacitor_unit {
    set value [kit_tests::unit_picofarads sky130]
    assert {abs($value / 0.4590 - 1) < 1e-3} "sky130 unit is [format %.4f $value] pF, not 0.4590 pF"
}

# The capacitance from top to ground of a deck's capacitors in farads, by
# ngspice's ac at 1 MHz: TITLE, model lines and instance lines on node top
proc ::kit_tests::ngspice_capacitance {name title models instances} {
    if {[auto_execok ngspice] eq ""} { error "ngspice is not on the path" }
    set deck build/tests/$name.spice
    write_text $deck [join [concat [list $title] $models [list "vtest top 0 dc 0 ac 1"] $instances \
        [list ".control" "ac lin 1 1e6 1e6" "let capacitance = -imag(i(vtest)) / (2 * pi * 1e6)" \
        "print capacitance" ".endc" ".end"]] \n]\n
    set log build/tests/$name.log
    if {[catch {exec ngspice -b $deck > $log 2>@1} message]} { error "ngspice failed on $deck ($message), see $log" }
    if {![regexp -line {^capacitance\s*=\s*(\S+)$} [read_text $log] -> farads] || ![string is double -strict $farads]} {
        error "$log: no capacitance printed"
    }
    return $farads
}

test kits_sg13g2_capacitor_unit_matches_ngspice {
    set library $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib
    set farads [kit_tests::ngspice_capacitance cap_cmim_ac "cap_cmim unit at cap_typ" \
        [list ".lib $library cap_typ"] [list "xunit top 0 cap_cmim w=26u l=26u"]]
    set value [kit_tests::unit_picofarads sg13g2]
    assert {abs($value / ($farads * 1e12) - 1) < 1e-3} \
        "sg13g2 unit is [format %.4f $value] pF from the kit, [format %.4f [expr {$farads * 1e12}]] pF in ngspice"
}

# The MIM capacitance at the capacitance corners, against ngspice on three
# units of the kit's side with the parameters signoff loads there, to 0.2 %;
# the corners of the kit file take the capacitance of the locked limits
test kits_sky130_capacitance_corners_against_ngspice {
    source tools/bench.tcl
    set kit [crubs::kit::load sky130]
    set nominal [expr {3 * [kit_tests::unit_picofarads sky130] * 1e-12}]
    set side [dict get $kit capacitor unit_side]
    foreach {corner cap} {tt nominal ss_hot_low high ff_cold_high low} {
        set limits [crubs::bench::corner signoff/boosted_opamp_sky130.limits.toml $corner]
        assert {[dict get $limits cap] eq $cap} "$corner: the limits take cap [dict get $limits cap], the test $cap"
        set predicted [crubs::kit::capacitance_at $kit $corner $nominal 3]
        set farads [kit_tests::ngspice_capacitance cap_mim_$corner "cap_mim_m3_1 at $corner" \
            [crubs::bench::corner_models $limits] \
            [lmap unit {1 2 3} { string cat "xunit$unit top 0 sky130_fd_pr__cap_mim_m3_1 w=$side l=$side" }]]
        assert {abs($predicted / $farads - 1) < 2e-3} \
            "$corner: the kit gives [format %.4f [expr {$predicted * 1e12}]] pF, ngspice [format %.4f [expr {$farads * 1e12}]] pF"
    }
    assert {abs([crubs::kit::capacitance_at $kit ff_cold_high $nominal 3] / $nominal - 0.879) < 0.002} "the low corner is not 12.1 % under nominal"
}

# The same on SG13G2: cap_cmim at cap_typ, cap_wcs and cap_bcs, which the
# locked limits take at tt, on the slow corners and on the fast ones, and
# which the kit file's corners give as nominal, high and low
test kits_sg13g2_capacitance_corners_against_ngspice {
    set kit [crubs::kit::load sg13g2]
    set nominal [expr {3 * [kit_tests::unit_picofarads sg13g2] * 1e-12}]
    set side [dict get $kit capacitor unit_side]
    set library $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib
    foreach {corner cap section set} {tt nominal cap_typ nominal ss_hot_low wcs cap_wcs high ff_cold_high bcs cap_bcs low} {
        # the corner's cap in the locked limits, read from its [[corner]] table
        set taken nominal
        foreach block [lrange [split [string map {"\[\[corner\]\]" \x01} [read_text signoff/boosted_opamp_sg13g2.limits.toml]] \x01] 1 end] {
            if {[regexp -line "^name = \"$corner\"" $block]} { regexp -line {^cap = "([^"]*)"} $block -> taken }
        }
        assert {$taken eq $cap} "$corner: the limits take cap '$taken', the test '$cap'"
        set given [expr {[dict exists $kit corners $corner capacitance] ? [dict get $kit corners $corner capacitance] : "nominal"}]
        assert {$given eq $set} "$corner: the kit file takes capacitance $given, the limits $set"
        set predicted [crubs::kit::capacitance_at $kit $corner $nominal 3]
        set farads [kit_tests::ngspice_capacitance cap_cmim_$corner "cap_cmim at $corner" [list ".lib $library $section"] \
            [lmap unit {1 2 3} { string cat "xunit$unit top 0 cap_cmim w=${side}u l=${side}u" }]]
        assert {abs($predicted / $farads - 1) < 1e-3} \
            "$corner: the kit gives [format %.4f [expr {$predicted * 1e12}]] pF, ngspice [format %.4f [expr {$farads * 1e12}]] pF"
    }
    assert {abs([crubs::kit::capacitance_at $kit ss_hot_low $nominal 3] / $nominal - 1.1) < 0.002} "the high corner is not 10 % over nominal"
}

# the sky130 kit file with its capacitor's corner sets taken out, while its
# corners still take the capacitance corners
test kits_capacitance_without_set {
    set text [read_text sizer/kits/sky130.tcl]
    set cut [regsub {\n\s*low \{density [^\}]*\} high \{density [^\}]*\}\}} $text "\}"]
    assert {$cut ne $text} "sizer/kits/sky130.tcl: no low and high sets to take out"
    file mkdir build/tests/kits
    write_text build/tests/kits/capacitance_without_set.tcl $cut
    expect_refusal [run_crubs sizer characterise {--kit build/tests/kits/capacitance_without_set.tcl}] 2 \
        "build/tests/kits/capacitance_without_set.tcl: corner ss_hot_low takes capacitance high, which the capacitor does not give"
}

# the sky130 kit file without its wiring allowance, and without its measured
# phase-margin error, each refused as a whole-file check
foreach {name pattern message} {
    without_wiring {\nwiring_allowance [^\n]*} "no wiring_allowance"
    without_error {\nphase_margin_error [^\n]*} "no phase_margin_error (the tool's measured error on the kit, with its run)"
} {
    test kits_sky130_$name [list apply {{name pattern message} {
        set text [read_text sizer/kits/sky130.tcl]
        set cut [regsub $pattern $text ""]
        assert {$cut ne $text} "sizer/kits/sky130.tcl: no line matching '$pattern' to take out"
        set path build/tests/kits/$name.tcl
        file mkdir build/tests/kits
        write_text $path $cut
        expect_refusal [run_crubs sizer characterise [list --kit $path]] 2 "$path: $message"
    }} $name $pattern $message]
}

# refusals, each naming the file and, where one command is at fault, its line
foreach {name arguments message} [list \
    nokit {--kit nokit} \
        "no kit file for 'nokit' in [file normalize sizer/kits] (kits: sg13g2, sky130)" \
    missing_file {--kit tests/cases/kits/absent.tcl} \
        "tests/cases/kits/absent.tcl: kit file not found" \
    unknown_device_key {--kit tests/cases/kits/unknown_key.tcl} \
        "tests/cases/kits/unknown_key.tcl:6: device nmos: unknown key 'threshold' (keys: model, polarity, instance, probe, parameters, columns, length_min, length_max, width_min, width_max, finger_widths, lengths, avt)" \
    corner_without_section {--kit tests/cases/kits/corner_without_section.tcl} \
        "tests/cases/kits/corner_without_section.tcl: corner ss_hot_low names process 'ss', which has no section" \
    length_below_range {--kit tests/cases/kits/length_below_range.tcl} \
        "tests/cases/kits/length_below_range.tcl: device nmos length 0.44 um is outside 0.45 to 10 um" \
    sweep_backwards {--kit tests/cases/kits/sweep_backwards.tcl} \
        "tests/cases/kits/sweep_backwards.tcl:3: range '1.5 0.5 0.25' must run upward with a positive step" \
    unclosed_command {--kit tests/cases/kits/unclosed.tcl} \
        "tests/cases/kits/unclosed.tcl:3: command not closed at the end of the file" \
    role_missing {--kit tests/cases/kits/role_missing.tcl} \
        "tests/cases/kits/role_missing.tcl: no role bias_p (roles: input_pair, cascode_n, mirror, cascode_p, booster_n, booster_p, shifter_n, shifter_p, bias_n, bias_p, second_stage)" \
    role_unknown_key {--kit tests/cases/kits/role_unknown_key.tcl} \
        "tests/cases/kits/role_unknown_key.tcl:3: role input_pair: unknown key 'width' (keys: device, gmid, length, multiple, finger_widths)" \
    role_multiple_missing {--kit tests/cases/kits/role_multiple_missing.tcl} \
        "tests/cases/kits/role_multiple_missing.tcl:3: role input_pair: missing key 'multiple'" \
    role_multiple_zero {--kit tests/cases/kits/role_multiple_zero.tcl} \
        "tests/cases/kits/role_multiple_zero.tcl:3: role input_pair: multiple must be a whole number of fingers above 0, got '0'" \
    role_multiple_negative {--kit tests/cases/kits/role_multiple_negative.tcl} \
        "tests/cases/kits/role_multiple_negative.tcl:3: role input_pair: multiple must be a whole number of fingers above 0, got '-4'" \
    role_multiple_fraction {--kit tests/cases/kits/role_multiple_fraction.tcl} \
        "tests/cases/kits/role_multiple_fraction.tcl:3: role input_pair: multiple must be a whole number of fingers above 0, got '2.5'" \
    wiring_missing_node {--kit tests/cases/kits/wiring_missing_node.tcl} \
        "tests/cases/kits/wiring_missing_node.tcl:3: wiring_allowance: no allowance for n4" \
    error_without_run {--kit tests/cases/kits/error_without_run.tcl} \
        "tests/cases/kits/error_without_run.tcl:3: phase_margin_error: the run that measured it is not named" \
    role_length_outside {--kit tests/cases/kits/role_length_outside.tcl} \
        "tests/cases/kits/role_length_outside.tcl: role mirror length 12 um is outside 0.45 to 10 um of device nmos" \
    capacitor_missing_key {--kit tests/cases/kits/capacitor_missing_key.tcl} \
        "tests/cases/kits/capacitor_missing_key.tcl:3: capacitor: missing key 'side_extension'" \
    capacitance_unknown {--kit tests/cases/kits/capacitance_unknown.tcl} \
        "tests/cases/kits/capacitance_unknown.tcl:5: corner tt: capacitance 'typical' is not nominal, low or high" \
    startup_fraction {--kit tests/cases/kits/startup_fraction.tcl} \
        "tests/cases/kits/startup_fraction.tcl:3: startup_size MD7: fingers '2.5' is not a whole number" \
    startup_unknown_key {--kit tests/cases/kits/startup_unknown_key.tcl} \
        "tests/cases/kits/startup_unknown_key.tcl:3: startup_size MD7: unknown key 'width' (finger_width, fingers, length)" \
    startup_no_length {--kit tests/cases/kits/startup_no_length.tcl} \
        "tests/cases/kits/startup_no_length.tcl:3: startup_size MD7: no length" \
] {
    test kits_$name [list apply {{arguments message} {
        expect_refusal [run_crubs sizer characterise $arguments] 2 $message
    }} $arguments $message]
}

# the SG13G2 kit file's MD7 reaches its sizes file, sky130's keeps the
# sizer's own; a start-up size naming a device that is not one is refused
# before any table is read
test kits_startup_size_reaches_the_sizes {
    foreach {kit fingers} {sg13g2 3 sky130 2} {
        set line [lsearch -inline -regexp [split [read_text design/$kit/boosted_opamp.sizes] \n] {^device MD7 }]
        assert {[regexp {fingers (\d+) } $line -> found] && $found == $fingers} \
            "design/$kit/boosted_opamp.sizes: MD7 has '$line', expected $fingers fingers"
    }
    set text [read_text sizer/kits/sg13g2.tcl]
    set changed [regsub {startup_size MD7 } $text {startup_size M9 } text]
    assert {$changed == 1} "sizer/kits/sg13g2.tcl: no startup_size MD7 line"
    set path build/tests/kits/startup_wrong_device.tcl
    file mkdir build/tests/kits
    write_text $path $text
    expect_refusal [run_crubs sizer size [list --kit $path --spec spec/boosted_opamp.spec --tables build/tests/kits/none]] 2 \
        "$path: startup_size M9: not a start-up device (MD7)"
}

}
