# Tests of sizer/equations.tcl, its command and its planted bugs
source sizer/errors.tcl
source sizer/equations.tcl
source tests/helpers.tcl

namespace eval equations_tests {
    variable fixture tests/fixtures/worked_example.txt
    variable tolerance 0.005
}

# Each body runs in its own scope, so its variables never meet another test file's globals.
proc equations_tests::case {name body} {
    ::test $name [list apply [list {} $body ::equations_tests]]
}

# name -> {value unit}
proc equations_tests::read_fixture {} {
    variable fixture
    set channel [open $fixture r]
    set values {}
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[llength $line] != 3 || ![string is double -strict [lindex $line 1]]} {
            close $channel
            error "$fixture: unreadable line '$line'"
        }
        dict set values [lindex $line 0] [lrange $line 1 2]
    }
    close $channel
    return $values
}

proc equations_tests::fixture_value {name} {
    lindex [dict get [read_fixture] $name] 0
}

# Runs the equations command of one sizer folder: a dict of status, stdout,
# stderr and figures (name -> {value unit}).
proc equations_tests::run {sizer_folder arguments} {
    set result [run_crubs $sizer_folder equations $arguments]
    dict set result figures [printed_figures [dict get $result stdout]]
    return $result
}

proc equations_tests::within {got want tolerance} {
    expr {[string is double -strict $got] && abs($got - $want) <= $tolerance * abs($want)}
}

# Failures of one figure against an expected value and unit, as a list of messages
proc equations_tests::compare {result name want unit tolerance} {
    if {![dict exists $result figures $name]} {
        return [list "$name was not printed"]
    }
    lassign [dict get $result figures $name] got got_unit
    if {$got_unit ne $unit || ![within $got $want $tolerance]} {
        return [list "$name = $got $got_unit, expected $want $unit within [expr {$tolerance * 100}] %"]
    }
    return {}
}

# Worked example through the command line of SIZER_FOLDER, a list of failures
proc equations_tests::worked_example_failures {sizer_folder} {
    variable tolerance
    set fixture [read_fixture]
    foreach name {gm gm10 c2 cl cc_rounded} {
        set $name [lindex [dict get $fixture $name] 0]
    }
    set inputs [list --gm $gm --gm10 $gm10 --c2 $c2 --cl $cl]
    set failures {}

    set result [run $sizer_folder $inputs]
    if {[dict get $result status] != 0} {
        return [list "exit status [dict get $result status]: [dict get $result stderr]"]
    }
    foreach name {cc freq_gbw pm_printed cc_miller} {
        lassign [dict get $fixture $name] want unit
        lappend failures {*}[compare $result $name $want $unit $tolerance]
    }

    set result [run $sizer_folder [list {*}$inputs --cc $cc_rounded]]
    if {[dict get $result status] != 0} {
        return [list "exit status [dict get $result status] at Cc = $cc_rounded: [dict get $result stderr]"]
    }
    lassign [dict get $fixture freq_gbw_rounded_cc] want unit
    lappend failures {*}[compare $result freq_gbw $want $unit $tolerance]
    return $failures
}

proc equations_tests::expect_figures {result expected} {
    assert {[dict get $result status] == 0} "exit status [dict get $result status]: [dict get $result stderr]"
    foreach {name want unit tolerance} $expected {
        set failures [compare $result $name $want $unit $tolerance]
        assert {[llength $failures] == 0} [join $failures "; "]
    }
}

proc equations_tests::expect_refusal {arguments message} {
    set result [run sizer $arguments]
    set stderr [string trim [dict get $result stderr]]
    assert {[dict get $result status] == 2} "exit status [dict get $result status], expected 2 ($stderr)"
    assert {$stderr eq $message} "message '$stderr', expected '$message'"
    assert {[dict get $result figures] eq ""} "figures printed beside the refusal"
}

# Copy of sizer/ with one planted patch applied, its sizer folder returned
proc equations_tests::planted_copy {name} {
    set copy build/tests/planted/$name
    file delete -force $copy
    file mkdir $copy
    file copy sizer [file join $copy sizer]

    # -f so that patch never asks, and never reverses a patch that looks applied
    try {
        exec patch -f -p1 -s -d $copy < tests/planted/$name.patch 2>@1
    } trap CHILDSTATUS {message} {
        error "tests/planted/$name.patch no longer applies to sizer/: $message"
    }
    return [file join $copy sizer]
}

namespace eval equations_tests {

case equations_worked_example {
    set failures [worked_example_failures sizer]
    assert {[llength $failures] == 0} [join $failures "; "]
}

case equations_mixed_units_margin {
    variable tolerance
    foreach name {gm gm10 c2 cl} { set $name [fixture_value $name] }
    set cc [crubs::equations::cc_equation_16 $gm $gm10 $c2 $cl]
    set omega_p2 [crubs::equations::omega_p2_printed $gm10 $cc $c2 $cl]

    # hertz against rad/s, as a careless caller would
    set mixed [crubs::equations::phase_margin [crubs::equations::freq_gbw $gm $cc] $omega_p2]
    assert {[within $mixed [fixture_value pm_mixed_units] $tolerance]} "mixed units give $mixed deg"
    set matched [crubs::equations::phase_margin [crubs::equations::omega_gbw $gm $cc] $omega_p2]
    assert {[within $matched [fixture_value pm_printed] $tolerance]} "rad/s on both sides give $matched deg"
}

case equations_dr1_fgbw_mode {
    set result [run sizer {--gm 0.6e-3 --c2 0.2e-12 --cl 10e-12 --fgbw 18e6}]
    expect_figures $result {
        cc 2.653 pF 0.005  gm10 0.144 mS 0.005  freq_p2_printed 19.9 MHz 0.005
        two_cc_over_cl 0.53 "" 0.01
    }
    lassign [dict get $result figures pm_printed] margin
    assert {abs($margin - 47.9) <= 0.5} "margin $margin deg at 18 MHz, expected 47.9 deg"
    assert {[dict exists $result figures pm_corrected]} "no corrected margin beside the printed one"
}

case equations_dr2_second_pole {
    set result [run sizer {--gm 0.6e-3 --gm10 1e-3 --cc 2.65e-12 --c2 0.25e-12 --cl 10e-12}]
    expect_figures $result {freq_p2_corrected 220 MHz 0.1  freq_p2_printed 110 MHz 0.1}
    lassign [dict get $result figures freq_p2_corrected] corrected
    lassign [dict get $result figures freq_p2_printed] printed
    assert {[within [expr {$corrected / $printed}] 2.0 0.005]} "corrected over printed is not 2"
}

case equations_dr15_cascode_pair {
    set result [run sizer {--gm 0.6e-3 --gm10 1e-3 --cc 2.65e-12 --c2 0.25e-12 --cl 10e-12 --gmc 0.67e-3}]
    expect_figures $result {freq_pair 116.5 MHz 0.03  q_pair 1.89 "" 0.05}
}

case equations_ro_figures_said_when_missing {
    set inputs {--gm 1e-3 --gm10 2.4e-3 --c2 0.52e-12 --cl 45e-12}
    set result [run sizer $inputs]
    assert {[string match "*not evaluated: equations 2, 5, 11, 13 and 19, because --ro was not given*" \
        [dict get $result stdout]]} "no line says that the ro figures were skipped"
    assert {![dict exists $result figures a0]} "a0 printed without --ro"

    # A0 = gm10 gm^3 ro^4 / 2 = 1.2e12 at ro = 1 Mohm
    set result [run sizer [list {*}$inputs --ro 1e6]]
    expect_figures $result {a0 1.2e12 V/V 0.005  zx_approximate 1 ohm 0.005  a0_db 241.6 dB 0.001}
}

case equations_bad_negative_cl {
    expect_refusal {--gm 1e-3 --gm10 2.4e-3 --c2 0.52e-12 --cl -4.5e-11} \
        "equations: --cl must be positive, got -4.5e-11 F"
}

case equations_bad_unknown_option {
    expect_refusal {--gm 1e-3 --gm10 2.4e-3 --c2 0.52e-12 --cl 45e-12 --load 1} \
        "equations: unknown option --load (known: --gm, --gm10, --c2, --cl, --cc, --ro, --gmc, --fgbw)"
}

case equations_bad_missing_option {
    expect_refusal {--gm 1e-3 --gm10 2.4e-3 --cl 45e-12} "equations: --c2 is required"
}

case equations_bad_nan {
    expect_refusal {--gm 1e-3 --gm10 nan --c2 0.52e-12 --cl 45e-12} \
        "equations: --gm10 must be a number in S, got 'nan'"
}

case equations_bad_fgbw_with_cc {
    expect_refusal {--gm 0.6e-3 --c2 0.2e-12 --cl 10e-12 --fgbw 18e6 --cc 2.65e-12} \
        "equations: --fgbw can't be given with --cc, because it sets Cc and gm10"
}

case equations_range_limits {
    set inputs {--gm 1e-3 --gm10 2.4e-3 --c2 0.52e-12}
    expect_refusal [list {*}$inputs --cl 1.1e-6] "equations: --cl = 1.1e-6 F is outside 1e-18 to 1e-6 F"
    expect_refusal [list {*}$inputs --cl 45e-12 --ro 0.9] "equations: --ro = 0.9 ohm is outside 1 to 1e15 ohm"
    expect_refusal [list {*}$inputs --cl 45e-12 --gmc 1.1] "equations: --gmc = 1.1 S is outside 1e-9 to 1 S"
    expect_refusal {--gm 0.6e-3 --c2 0.2e-12 --cl 10e-12 --fgbw 1.1e12} \
        "equations: --fgbw = 1.1e12 Hz is outside 1 to 1e12 Hz"

    foreach arguments [list [list {*}$inputs --cl 1e-6] [list {*}$inputs --cl 45e-12 --ro 1 --gmc 1] \
        {--gm 0.6e-3 --c2 0.2e-12 --cl 10e-12 --fgbw 1e12}] {
        set result [run sizer $arguments]
        assert {[dict get $result status] == 0} "refused at a limit ($arguments): [dict get $result stderr]"
    }
}

case equations_planted_drop_two_pi {
    set failures [worked_example_failures [planted_copy drop_two_pi]]
    assert {[llength $failures] > 0} "the worked example passes with the 2 pi dropped"
    assert {[string match "*freq_gbw*" $failures]} "the failure does not name freq_gbw: $failures"
}

case equations_planted_divide_by_zero {
    set result [run [planted_copy divide_by_zero] {--gm 1e-3 --gm10 2.4e-3 --c2 0.52e-12 --cl 45e-12}]
    set stderr [dict get $result stderr]
    assert {[dict get $result status] == 4} "exit status [dict get $result status], expected 4: $stderr"
    assert {[string match "internal error: *" $stderr]} "stderr does not start with 'internal error': $stderr"
    assert {[string match "*while executing*" $stderr]} "no errorInfo trace on stderr"
    assert {[dict get $result figures] eq ""} "figures printed beside an internal error"
}

}
