# Specification files: the project's reads in SI units, bad lines are refused by file and line
source sizer/errors.tcl
source sizer/spec.tcl
source tests/helpers.tcl

namespace eval spec_tests {
    variable project spec/boosted_opamp.spec
    variable folder build/tests/spec

    # the allowed ranges, kept here apart from the reader's own table
    variable ranges {
        supply_min                   V      (1,5]
        supply_max                   V      (1,5]
        temperature_min              C      [-55,175]
        temperature_max              C      [-55,175]
        load_capacitance             pF     (0,100000]
        dc_gain_min                  dB     (0,200]
        unity_gain_frequency_min     MHz    (0,1000]
        unity_gain_frequency_target  MHz    (0,1000]
        phase_margin_min             deg    (0,90)
        phase_margin_target          deg    (0,90)
        booster_loop_margin          deg    (0,90)
        settling_max                 ns     (0,100000]
        settling_band                %      (0,10]
        step                         mV     (0,1000]
        supply_current_max           uA     (0,100000]
        current_margin               %      [0,100)
        area_max                     um2    (0,10000000]
        reference_current            uA     (0,1000]
        reference_tolerance          %      [0,50]
        offset_max                   mV     (0,100]
        headroom_typical             mV     [0,1000]
        headroom_corner              mV     [0,1000]
        common_mode_span             mV     [0,1000]
        startup_window               mV     (0,1000]
        booster_current              uA     (0,1000]
        shifter_current              uA     (0,1000]
        compensation_units           units  [2,40]
        second_stage_current         uA     (0,100000]
    }
}

# The message of a refusal, which must be bad input
proc spec_tests::refusal {path} {
    try {
        crubs::spec::read $path
    } trap {CRUBS INPUT} {message} {
        return $message
    } on error {message options} {
        error "$path: error code [dict get $options -errorcode], not CRUBS INPUT: $message"
    }
    error "$path: read without a refusal"
}

proc spec_tests::expect {path message} {
    set got [refusal $path]
    if {$got ne $message} { error "expected '$message', got '$got'" }
}

proc spec_tests::line_of {key} {
    variable project
    set number 0
    foreach line [split [read_text $project] \n] {
        incr number
        if {[lindex [regexp -all -inline {\S+} $line] 0] eq $key} { return $number }
    }
    error "$project: no line for $key"
}

# The project's specification with the line of each key in changes replaced
# by its new text, and added lines at the end; returns the path
proc spec_tests::variant {name changes {added {}}} {
    variable project
    variable folder
    set lines {}
    foreach line [split [string trimright [read_text $project] \n] \n] {
        set key [lindex [regexp -all -inline {\S+} $line] 0]
        if {[dict exists $changes $key]} { set line [dict get $changes $key] }
        lappend lines $line
    }
    set path $folder/$name.spec
    write_text $path [join [concat $lines $added] \n]\n
    return $path
}

proc spec_tests::line_count {} {
    variable project
    return [llength [split [string trimright [read_text $project] \n] \n]]
}

namespace eval spec_tests {

test spec_project_reads_in_si_units {
    set expected {
        supply_min 2.7  supply_max 3.6  temperature_min -40  temperature_max 125
        load_capacitance 1e-11  dc_gain_min 100
        unity_gain_frequency_min 1e7  unity_gain_frequency_target 1.8e7
        phase_margin_min 55  phase_margin_target 65  booster_loop_margin 60
        settling_max 2e-7  settling_band 0.01  step 0.1
        supply_current_max 5e-4  current_margin 0.2  area_max 50000
        reference_current 1e-5  reference_tolerance 0.1  offset_max 8e-4
        headroom_typical 0.1  headroom_corner 0.05  common_mode_span 0.1  startup_window 0.15
        booster_current 8e-6  shifter_current 2e-6
    }
    set spec [crubs::spec::read $spec_tests::project]
    assert {[lsort [dict keys $spec]] eq [lsort [concat [dict keys $expected] roles file]]} \
        "keys read: [lsort [dict keys $spec]]"
    dict for {key want} $expected {
        set have [dict get $spec $key]
        assert {abs($have - $want) <= 1e-12 * abs($want)} "$key is $have, expected $want"
    }
    assert {[dict get $spec roles] eq {} && [dict get $spec file] eq $spec_tests::project} \
        "roles '[dict get $spec roles]', file '[dict get $spec file]'"
}

test spec_garbled_line_is_bad_input {
    set path tests/cases/spec/garbled.spec
    set code [catch {crubs::spec::read $path} message options]
    assert {$code == 1 && [dict get $options -errorcode] eq {CRUBS INPUT}} \
        "code $code, error code [dict get $options -errorcode]"
    assert {$message eq "$path:3: load_capacitance value 'ten' is not a finite number"} $message
}

test spec_role_lines_are_read {
    set path [spec_tests::variant roles {} {
        "role input_pair gmid 12 S/A    # trailing comment"
        "role second_stage length 0.6 um"
        "role input_pair length 3 um"
    }]
    set roles [dict get [crubs::spec::read $path] roles]
    assert {$roles eq {input_pair {gmid 12 length 3} second_stage {length 0.6}}} "roles read: $roles"
}

# every key, one value just past each end of its range
foreach {key unit range} $spec_tests::ranges {
    test spec_range_$key [list apply {{key unit range} {
        regexp {^([\[(])([^,]+),([^\])]+)([\])])$} $range -> open low high close
        set step [expr {$key eq "compensation_units" ? 2 : 0.001}]
        set below [expr {$open eq "(" ? $low : [format %.3f [expr {$low - $step}]]}]
        set above [expr {$close eq ")" ? $high : [format %.3f [expr {$high + $step}]]}]
        if {$key eq "compensation_units"} {
            set below [expr {int($below)}]
            set above [expr {int($above)}]
        }
        set shown "$open$low, $high$close $unit"
        foreach {end value} [list below $below above $above] {
            if {$key in {second_stage_current compensation_units}} {
                set path [spec_tests::variant ${key}_$end {} [list "$key $value $unit"]]
                set line [expr {[spec_tests::line_count] + 1}]
            } else {
                set path [spec_tests::variant ${key}_$end [list $key "$key $value $unit"]]
                set line [spec_tests::line_of $key]
            }
            spec_tests::expect $path "$path:$line: $key must lie in $shown, got $value $unit"
        }
    }} $key $unit $range]
}

# each cross-check: equal values pass, and a reversed pair is refused on the
# later of its two lines, written in either order
foreach {upper lower unit value below} {
    supply_max                   supply_min                V    2.7  2.6
    temperature_max              temperature_min           C    -40  -41
    unity_gain_frequency_target  unity_gain_frequency_min  MHz  10   9
    phase_margin_target          phase_margin_min          deg  55   54
} {
    test spec_order_$upper [list apply {{upper lower unit value below} {
        set path [spec_tests::variant ${upper}_equal [list $upper "$upper $value $unit"]]
        crubs::spec::read $path

        set upper_line [spec_tests::line_of $upper]
        set lower_line [spec_tests::line_of $lower]
        set path [spec_tests::variant ${upper}_below [list $upper "$upper $below $unit"]]
        spec_tests::expect $path \
            "$path:$upper_line: $upper $below $unit is below $lower $value $unit on line $lower_line"

        set path [spec_tests::variant ${upper}_swapped \
            [list $lower "$upper $below $unit" $upper "$lower $value $unit"]]
        spec_tests::expect $path \
            "$path:$upper_line: $lower $value $unit is above $upper $below $unit on line $lower_line"
    }} $upper $lower $unit $value $below]
}

# refusals, each naming the file and, where one line is at fault, its line
set spec_keys [join [concat [lmap {key unit range} $spec_tests::ranges { set key }] role] {, }]
set role_names {input_pair, cascode_n, mirror, cascode_p, booster_n, booster_p, shifter_n, shifter_p, bias_n, bias_p, second_stage}
foreach {name message} [list \
    wrong_unit "2: load_capacitance must be given in pF, got 'nF'" \
    unknown_key "3: unknown key 'slew_rate_min' (keys: $spec_keys)" \
    duplicate_key "4: step is given again (first on line 2)" \
    missing_key " no 'temperature_min' (a line 'temperature_min VALUE C' is required)" \
    word_count "2: expected 'load_capacitance VALUE pF', got 2 words" \
    not_finite "2: settling_max value 'inf' is not a finite number" \
    fractional_units "2: compensation_units value '2.5' is not a whole number" \
    odd_units "2: compensation_units value '3' is odd; Cc is counted in pairs of units" \
    unknown_role "2: unknown role 'tail_source' (roles: $role_names)" \
    unknown_role_key "2: role input_pair: unknown key 'width' (keys: gmid, length)" \
    role_gmid_range "3: role input_pair gmid must lie in (1, 30] S/A, got 31 S/A" \
    absent " specification not found" \
] {
    test spec_refuses_$name [list apply {{name message} {
        set path tests/cases/spec/$name.spec
        spec_tests::expect $path "$path:$message"
    }} $name $message]
}
unset spec_keys role_names

}
