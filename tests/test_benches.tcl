# The benches on the macromodels of tests/cases/macromodels against hand calculation, and tools/bench.tcl
source tests/helpers.tcl
source tools/bench.tcl
source benches/probes/follower_loop.tcl

namespace eval bench_cases {
    variable cases tests/cases/macromodels
    variable folder build/tests/benches
    variable parameters {vdd 3.3 ibias 10e-6}
    variable window tests/cases/macromodels/bistable.window
    variable pi [expr {acos(-1)}]
    variable table {}
    variable misses {}
}

# Each test is a proc of this namespace, so that its variables stay local.
proc bench_cases::case_test {name body} {
    proc ::bench_cases::$name {} $body
    ::test $name ::bench_cases::$name
}

# running

proc bench_cases::run {deck case tag args} {
    variable cases
    variable folder
    variable parameters
    if {[auto_execok ngspice] eq ""} { error "ngspice is not on the path" }
    set may_fail [dict get {ac {ugf_mhz pm_deg} step settle_ns op {} mc {} startup {}} $deck]
    return [crubs::bench::run benches/$deck.sp $folder/${deck}_$tag \
        -cell $cases/$case.spice -parameters $parameters -may_fail $may_fail {*}$args]
}

proc bench_cases::value {figures name {index 0}} {
    if {![dict exists $figures $name]} { error "no $name printed (printed: [dict keys $figures])" }
    set values [dict get $figures $name]
    if {$index >= [llength $values]} { error "$name printed [llength $values] times, wanted value [expr {$index + 1}]" }
    return [lindex $values $index]
}

# comparison with the hand value, recorded in build/tests/benches_against_hand.txt

proc bench_cases::compare {what printed hand tolerance} {
    variable table
    variable misses
    set verdict [expr {abs($printed - $hand) <= $tolerance ? "within" : "MISS"}]
    lappend table [format "%-40s %14.6g %14.6g %10.3g  %s" $what $printed $hand $tolerance $verdict]
    if {$verdict eq "MISS"} { lappend misses "$what printed $printed, hand $hand (tolerance $tolerance)" }
}

proc bench_cases::record {what printed hand note} {
    variable table
    lappend table [format "%-40s %14.6g %14.6g %10s  %s" $what $printed $hand "" $note]
}

proc bench_cases::verdict {} {
    variable misses
    set found $misses
    set misses {}
    if {[llength $found]} { error [join $found "; "] }
}

# hand calculations

# complex numbers as {real imaginary}
proc bench_cases::times {x y} {
    lassign $x a b
    lassign $y c d
    return [list [expr {$a * $c - $b * $d}] [expr {$a * $d + $b * $c}]]
}
proc bench_cases::over {x y} {
    lassign $x a b
    lassign $y c d
    set m [expr {$c ** 2 + $d ** 2}]
    return [list [expr {($a * $c + $b * $d) / $m}] [expr {($b * $c - $a * $d) / $m}]]
}
proc bench_cases::exponential {x} {
    lassign $x a b
    return [list [expr {exp($a) * cos($b)}] [expr {exp($a) * sin($b)}]]
}

# Follower of two poles w1, w2 and gain A0: closed-loop poles p, p* are the roots of
# s^2 + (w1 + w2) s + w1 w2 (1 + A0), K = A0 / (1 + A0). After an input ramp of Tr the
# output is K (1 + (2/Tr) Re(c e^(p t) (1 - e^(-p Tr)))) of the step, c = p* / (p (p - p*)),
# t from the start of the edge. Returns the time after which the output stays within
# 1 % of the step (the bench's band) and the peak overshoot in percent.
proc bench_cases::second_order_edge {gain first second ramp} {
    set sigma [expr {($first + $second) / 2.0}]
    set damped [expr {sqrt($first * $second * (1 + $gain) - $sigma ** 2)}]
    set k [expr {$gain / (1.0 + $gain)}]
    set p [list [expr {-$sigma}] $damped]
    set conjugate [list [expr {-$sigma}] [expr {-$damped}]]
    set c [over $conjugate [times $p [list 0.0 [expr {2 * $damped}]]]]
    set ramp_term [exponential [list [expr {$sigma * $ramp}] [expr {-$damped * $ramp}]]]
    set factor [times $c [list [expr {1 - [lindex $ramp_term 0]}] [expr {-[lindex $ramp_term 1]}]]]
    set response [list apply {{k ramp factor p t} {
        lassign [::bench_cases::times $factor [::bench_cases::exponential \
            [list [expr {[lindex $p 0] * $t}] [expr {[lindex $p 1] * $t}]]]] real
        return [expr {$k * (1 + 2 / $ramp * $real)}]
    }} $k $ramp $factor $p]

    # envelope bound, past which the band holds for good
    set amplitude [expr {2 * $k / $ramp * hypot([lindex $factor 0], [lindex $factor 1])}]
    set bound [expr {log($amplitude / (0.01 - (1 - $k))) / $sigma}]

    set peak 0.0
    set last $ramp
    for {set i 0} {$i <= 20000} {incr i} {
        set t [expr {$ramp + ($bound - $ramp) * $i / 20000.0}]
        set deviation [expr {[{*}$response $t] - 1}]
        if {$deviation > $peak} { set peak $deviation }
        if {abs($deviation) >= 0.01} { set last $t }
    }

    # bisection on the last exit from the band
    set low $last
    set high [expr {$last + ($bound - $ramp) / 20000.0}]
    for {set i 0} {$i < 40} {incr i} {
        set middle [expr {($low + $high) / 2}]
        if {abs([{*}$response $middle] - 1) >= 0.01} { set low $middle } else { set high $middle }
    }
    return [dict create settle_ns [expr {$low * 1e9}] overshoot_pct [expr {$peak * 100}]]
}

# the startup post script, with each SIGNOFF_ variable set or unset: dict status output
proc bench_cases::window_run {environment arguments} {
    set unset {}
    set assignments {}
    foreach name {SIGNOFF_DIR SIGNOFF_CORNER} {
        if {[dict exists $environment $name]} {
            lappend assignments $name=[dict get $environment $name]
        } else {
            lappend unset -u $name
        }
    }
    set status 0
    try {
        set output [exec env {*}$unset {*}$assignments [info nameofexecutable] \
            benches/startup_window.tcl {*}$arguments 2>@1]
    } trap CHILDSTATUS {output options} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    return [dict create status $status output $output]
}

# A run.log as the startup deck prints it, right-state figures of bistable.spice with changes
proc bench_cases::startup_log {name changes {drop {}}} {
    variable folder
    set figures [dict create]
    foreach ramp {short long} {
        dict set figures ${ramp}_vdd 3.300000e+00
        dict set figures ${ramp}_out_error_mv -5.21774e-03
        dict set figures ${ramp}_out_error_min_mv -5.21774e-03
        dict set figures ${ramp}_out_error_max_mv -5.21774e-03
        foreach {node voltage} {tail 0.55 n1a 0.95 n1 1.00 n2 1.70 n3a 2.92 n3 2.88
                                g3 1.60 g4 1.62 g7 1.95 g8 1.90} {
            dict set figures ${ramp}_v_$node [format %e $voltage]
        }
    }
    set figures [dict merge $figures $changes]
    set text ""
    dict for {figure value} $figures {
        if {$figure ni $drop} { append text [format "%-20s =  %s\n" $figure $value] }
    }
    set run_folder [file join $folder window $name]
    write_text [file join $run_folder run.log] $text
    return $run_folder
}

# A copy of the bistable window with one line replaced: path and line number
proc bench_cases::window_copy {name old new} {
    variable folder
    variable window
    set lines [split [read_text $window] \n]
    set index [lsearch -exact $lines $old]
    if {$index < 0} { error "$window: no line '$old'" }
    set path [file join $folder window $name.window]
    write_text $path [join [lreplace $lines $index $index {*}$new] \n]
    return [list $path [expr {$index + 1}]]
}

proc bench_cases::expect_judgement {result ok lines} {
    set output [dict get $result output]
    if {[dict get $result status] != 0} { error "post script exited [dict get $result status]: $output" }
    set figures [crubs::bench::figures $output]
    if {[dict keys $figures] ne "startup_ok" || [dict get $figures startup_ok] != $ok} {
        error "expected only startup_ok = $ok among the figures, got: $output"
    }
    set plain [lsearch -all -inline -not [split [string trim $output] \n] {startup_ok = *}]
    if {[llength $plain] != [llength $lines]} { error "expected [llength $lines] lines before startup_ok, got: $output" }
    foreach pattern $lines line $plain {
        if {![string match $pattern $line]} { error "expected a line matching '$pattern', got '$line'" }
    }
}

proc bench_cases::expect_refusal {result pattern} {
    set output [dict get $result output]
    if {[dict get $result status] == 0} { error "post script exited 0 with: $output" }
    if {[string match "*startup_ok*" $output]} { error "post script printed startup_ok while refusing: $output" }
    if {![string match $pattern $output]} { error "expected a refusal matching '$pattern', got: $output" }
}

# ac bench

bench_cases::case_test bench_ac_single_pole_against_hand {
    variable pi
    set figures [run ac single_pole single_pole]

    # A0 = gm R = 1 mS x 10 MOhm, p1 = 1 / (2 pi R C)
    set hand [hand_open_loop 1e4 [list [expr {1 / (2 * $pi * 10e6 * 15.91549e-12)}]]]
    compare "ac single_pole gain_db" [value $figures gain_db] [dict get $hand gain_db] 0.05
    compare "ac single_pole ugf_mhz" [value $figures ugf_mhz] [dict get $hand ugf_mhz] [expr {0.01 * [dict get $hand ugf_mhz]}]
    compare "ac single_pole pm_deg" [value $figures pm_deg] [dict get $hand pm_deg] 0.5
    verdict
}

bench_cases::case_test bench_ac_two_pole_against_hand {
    variable pi
    set figures [run ac two_pole two_pole]

    # A0 = (1 mS x 10 MOhm)(1 mS x 1 kOhm), p1 = 1 / (2 pi 10 MOhm 15.91549 pF), p2 = 1 / (2 pi 1 kOhm 10.61033 pF)
    set poles [list [expr {1 / (2 * $pi * 10e6 * 15.91549e-12)}] [expr {1 / (2 * $pi * 1e3 * 10.61033e-12)}]]
    set hand [hand_open_loop 1e4 $poles]
    compare "ac two_pole gain_db" [value $figures gain_db] [dict get $hand gain_db] 0.05
    compare "ac two_pole ugf_mhz" [value $figures ugf_mhz] [dict get $hand ugf_mhz] [expr {0.01 * [dict get $hand ugf_mhz]}]
    compare "ac two_pole pm_deg" [value $figures pm_deg] [dict get $hand pm_deg] 0.5
    verdict
}

# 150 dB with its dominant pole at 0.05 Hz (design review DR16, DR22)
proc bench_cases::plateau_hand {} {
    variable pi
    set poles [list [expr {1 / (2 * $pi * 31.6228e9 * 100.6584e-12)}] [expr {1 / (2 * $pi * 1e3 * 15.91549e-12)}]]
    return [hand_open_loop [expr {1e-3 * 31.6228e9}] $poles]
}

bench_cases::case_test bench_ac_plateau_against_hand {
    set figures [run ac plateau plateau]
    set hand [plateau_hand]
    compare "ac plateau gain_db" [value $figures gain_db] [dict get $hand gain_db] 0.05
    compare "ac plateau ugf_mhz" [value $figures ugf_mhz] [dict get $hand ugf_mhz] [expr {0.01 * [dict get $hand ugf_mhz]}]
    compare "ac plateau pm_deg" [value $figures pm_deg] [dict get $hand pm_deg] 0.5
    verdict
}

# Planted checks of the plateau test's power: a gain read at the source, or on
# the slope at 1 Hz, must miss the hand value by more than its 0.05 dB.
bench_cases::case_test bench_ac_plateau_source_read_misses {
    set figures [run ac plateau plateau_source_read -replace \
        [dict create {let gain = v(out) / (v(inp) - v(inn))} {let gain = v(out) / v(drive)}]]
    set printed [value $figures gain_db]
    set hand [dict get [plateau_hand] gain_db]
    record "ac plateau gain_db, read at the source" $printed $hand "planted, must miss by over 0.05"
    assert {abs($printed - $hand) > 0.05} "a gain read at the source prints $printed dB, the hand value is $hand dB"
}

bench_cases::case_test bench_ac_plateau_slope_read_misses {
    set figures [run ac plateau plateau_slope_read -replace \
        [dict create {find gain_magnitude_db at=1e-6} {find gain_magnitude_db at=1}]]
    set printed [value $figures gain_db]
    set hand [dict get [plateau_hand] gain_db]
    record "ac plateau gain_db, read at 1 Hz" $printed $hand "planted, must miss by over 0.05"
    assert {abs($printed - $hand) > 0.05} "a gain read at 1 Hz prints $printed dB, the hand value is $hand dB"
}

# Common-mode term of the tail (design review DR14). common_mode.spice gives
# vout = A(s) (vinp - vinn) + (vinp + vinn)/4 with A(s) = A0 / ((1 + s/p1)(1 + s/p2)),
# so with inn driven and inp at AC ground v(out)/(v(inp) - v(inn)) = A(s) - 1/4,
# whose numerator has a right-half-plane zero, and with inp driven it is A(s) + 1/4.

# A(jf) + offset as {real imaginary}, A0 = 1e4, p1 = 1 kHz, p2 = 15 MHz
proc bench_cases::common_mode_response {offset frequency} {
    variable pi
    set denominator {1.0 0.0}
    foreach pole [list [expr {1 / (2 * $pi * 10e6 * 15.91549e-12)}] [expr {1 / (2 * $pi * 1e3 * 10.61033e-12)}]] {
        set denominator [times $denominator [list 1.0 [expr {$frequency / $pole}]]]
    }
    lassign [over {1e4 0.0} $denominator] real imaginary
    return [list [expr {$real + $offset}] $imaginary]
}

# Gain at 1 uHz, the unity crossing by bisection in log f between 1 kHz and
# 1 GHz, and pm = 180 + arg(A + offset) there. Im A < 0 at every f > 0, so
# atan2 needs no unwrapping.
proc bench_cases::common_mode_hand {offset} {
    variable pi
    lassign [common_mode_response $offset 1e-6] real imaginary
    set gain [expr {20 * log10(hypot($real, $imaginary))}]
    set low 1e3
    set high 1e9
    for {set step 0} {$step < 100} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        lassign [common_mode_response $offset $middle] real imaginary
        if {hypot($real, $imaginary) > 1} { set low $middle } else { set high $middle }
    }
    lassign [common_mode_response $offset $low] real imaginary
    return [dict create gain_db $gain ugf_mhz [expr {$low / 1e6}] pm_deg [expr {180 + atan2($imaginary, $real) * 180 / $pi}]]
}

bench_cases::case_test bench_ac_common_mode_against_hand {
    set figures [run ac common_mode common_mode]
    set hand [common_mode_hand -0.25]
    compare "ac common_mode gain_db" [value $figures gain_db] [dict get $hand gain_db] 0.05
    compare "ac common_mode ugf_mhz" [value $figures ugf_mhz] [dict get $hand ugf_mhz] [expr {0.01 * [dict get $hand ugf_mhz]}]
    compare "ac common_mode pm_deg" [value $figures pm_deg] [dict get $hand pm_deg] 0.5
    verdict
}

# Planted check of the sense: a bench that drives inp with inn at AC ground
# reads A + 1/4, whose zeros lie in the left half-plane, and must miss the
# follower's margin by more than the 0.5 deg of the test above.
bench_cases::case_test bench_ac_common_mode_inp_drive_misses {
    set figures [run ac common_mode common_mode_inp_drive -replace [dict create \
        {Vcommon inp 0 {vdd/2}} {Vcommon inp 0 dc {vdd/2} ac 1} \
        {Vdrive drive 0 dc 0 ac 1} {Vdrive drive 0 dc 0}]]
    set printed [value $figures pm_deg]
    set hand [dict get [common_mode_hand -0.25] pm_deg]
    compare "ac common_mode pm_deg, inp driven" $printed [dict get [common_mode_hand 0.25] pm_deg] 0.5
    record "ac common_mode pm_deg, inp driven" $printed $hand "planted, must miss by over 0.5"
    verdict
    assert {abs($printed - $hand) > 0.5} "a bench driving inp prints $printed deg, the follower's hand margin is $hand deg"
}

# The follower-loop probe (benches/probes/follower_loop.tcl) on the same case,
# where the loop that the follower closes is A - 1/4 as well
bench_cases::case_test bench_follower_loop_common_mode_against_hand {
    variable folder
    variable cases
    variable parameters
    if {[auto_execok ngspice] eq ""} { error "ngspice is not on the path" }
    set measured [crubs::follower::measure $cases/common_mode.spice $folder/follower_loop_common_mode \
        [list -parameters $parameters]]
    set crossings [dict get $measured loop crossings]
    assert {[llength $crossings] == 1} "the follower loop crosses unity [llength $crossings] times, not once"
    set crossing [lindex $crossings 0]
    set hand [common_mode_hand -0.25]
    compare "follower_loop common_mode gain_db" [dict get $measured loop gain_db] [dict get $hand gain_db] 0.05
    compare "follower_loop common_mode crossover_mhz" [expr {[dict get $crossing frequency_hz] / 1e6}] \
        [dict get $hand ugf_mhz] [expr {0.01 * [dict get $hand ugf_mhz]}]
    compare "follower_loop common_mode margin_deg" [dict get $crossing margin_deg] [dict get $hand pm_deg] 0.5
    verdict
}

# step bench

bench_cases::case_test bench_step_single_pole_against_hand {
    set figures [run step single_pole single_pole]

    # follower error (A0 Vos - VDD/2) / (1 + A0) with Vos = 1.2 mV
    set gain 1e4
    compare "step single_pole follower_error_mv" [value $figures follower_error_mv] \
        [expr {($gain * 1.2e-3 - 1.65) / (1 + $gain) * 1000}] 0.01

    # tau = R C / (1 + A0), K = A0 / (1 + A0); after the 1 ns ramp the output is
    # K (1 - B e^(-t/tau)) of the step with B = (tau/Tr)(e^(Tr/tau) - 1), so it
    # enters the 1 % band for good at t = tau ln(B / (1 - 0.99/K))
    set tau [expr {10e6 * 15.91549e-12 / (1 + $gain)}]
    set ramp 1e-9
    set k [expr {$gain / (1 + $gain)}]
    set b [expr {$tau / $ramp * (exp($ramp / $tau) - 1)}]
    set settle [expr {$tau * log($b / (1 - 0.99 / $k)) * 1e9}]
    foreach edge {rising falling} index {0 1} {
        compare "step single_pole settle_ns $edge" [value $figures settle_ns $index] $settle [expr {0.01 * $settle}]
        compare "step single_pole overshoot_pct $edge" [value $figures overshoot_pct $index] 0 0.01
    }
    assert {[llength [dict get $figures settle_ns]] == 2} "settle_ns printed [llength [dict get $figures settle_ns]] times"
    verdict
}

bench_cases::case_test bench_step_two_pole_against_hand {
    set figures [run step two_pole two_pole]
    set first [expr {1 / (10e6 * 15.91549e-12)}]
    set second [expr {1 / (1e3 * 10.61033e-12)}]
    set hand [second_order_edge 1e4 $first $second 1e-9]
    foreach edge {rising falling} index {0 1} {
        set settle [dict get $hand settle_ns]
        compare "step two_pole settle_ns $edge" [value $figures settle_ns $index] $settle [expr {0.01 * $settle}]
        compare "step two_pole overshoot_pct $edge" [value $figures overshoot_pct $index] [dict get $hand overshoot_pct] 0.2
    }
    assert {[llength [dict get $figures settle_ns]] == 2} "settle_ns printed [llength [dict get $figures settle_ns]] times"
    verdict
}

# A follower that keeps ringing never settles, so the bench prints no settle_ns
# on either edge (design review DR19, DR20) and every overshoot_pct.
bench_cases::case_test bench_step_oscillating_never_settles {
    set figures [run step oscillating oscillating]
    if {[dict exists $figures settle_ns]} {
        error "settle_ns printed as [dict get $figures settle_ns] on a follower that rings"
    }
    set overshoots [dict get $figures overshoot_pct]
    assert {[llength $overshoots] == 2} "overshoot_pct printed [llength $overshoots] times"
    foreach overshoot $overshoots {
        assert {$overshoot > 100} "overshoot_pct $overshoot on a ring limited to 0.5 V"
    }
}

# op and mc benches

bench_cases::case_test bench_op_against_model {
    set figures [run op single_pole single_pole]

    # 240 uA of the model's own and the 10 uA reference
    compare "op single_pole idd_ua" [value $figures idd_ua] 250 0.01

    # node voltages of the model: tail 0.55, n1a 0.95, n1 1.00, n2 1.70, n3a vdd - 0.38, n3 vdd - 0.42
    foreach {name hand} {vds_m1_mv 400 vds_m2_mv 450 vds_m4_mv 700 vds_m5_mv 380 vds_m6_mv 420 vds_m8_mv 1180} {
        compare "op single_pole $name" [value $figures $name] $hand 0.01
    }
    verdict
}

bench_cases::case_test bench_mc_offset_against_model {
    set figures [run mc single_pole single_pole]

    # follower with Vos = +1.2 mV and A0 = 1e4: v(out) - v(inp) = (A0 Vos - VDD/2) / (1 + A0)
    set gain 1e4
    compare "mc single_pole offset_mv" [value $figures offset_mv] [expr {($gain * 1.2e-3 - 1.65) / (1 + $gain) * 1000}] 0.01
    verdict
}

# startup bench on the bistable model (design review DR7)

proc bench_cases::startup {tag before} {
    variable window
    return [run startup bistable $tag -before $before -corner tt \
        -post [list [info nameofexecutable] benches/startup_window.tcl $window]]
}

bench_cases::case_test bench_startup_bistable_right_state {
    set figures [startup right {}]

    # follower error -(VDD/2) / (1 + A0) at A0 = 110 dB
    set follower_error [expr {-1.65 / (1 + 10 ** (110 / 20.0)) * 1000}]
    foreach ramp {short long} {
        compare "startup right ${ramp}_out_error_mv" [value $figures ${ramp}_out_error_mv] $follower_error [expr {0.02 * abs($follower_error)}]
        compare "startup right ${ramp}_v_g3" [value $figures ${ramp}_v_g3] 1.60 0.001
    }
    compare "startup right startup_ok" [value $figures startup_ok] 1 0
    verdict
}

# In the wrong state the follower error is still far inside 10 mV, so only the
# window on g3 can report it.
bench_cases::case_test bench_startup_bistable_wrong_state {
    variable folder
    variable window
    set figures [startup wrong {{.ic v(xdut.state)=1}}]

    # follower error -(VDD/2) / (1 + A0) at A0 = 75 dB, g3 at vss
    set follower_error [expr {-1.65 / (1 + 10 ** (75 / 20.0)) * 1000}]
    foreach ramp {short long} {
        compare "startup wrong ${ramp}_out_error_mv" [value $figures ${ramp}_out_error_mv] $follower_error [expr {0.02 * abs($follower_error)}]
        compare "startup wrong ${ramp}_v_g3" [value $figures ${ramp}_v_g3] 0 0.001
    }
    compare "startup wrong startup_ok" [value $figures startup_ok] 0 0
    verdict

    set result [window_run [dict create SIGNOFF_DIR $folder/startup_wrong SIGNOFF_CORNER tt] [list $window]]
    expect_judgement $result 0 {{short ramp: v_g3 is * outside its window 1.30 V to 1.90 V at tt}
                                {long ramp: v_g3 is * outside its window 1.30 V to 1.90 V at tt}}
}

# startup post script on written logs

# n2 takes part in no VDS of the window, window 1.50 V to 1.90 V
bench_cases::case_test bench_startup_window_node_edges {
    variable window
    foreach {value ok} {1.5001 1 1.4999 0 1.8999 1 1.9001 0} {
        set run_folder [startup_log n2_$value [dict create short_v_n2 $value]]
        set lines [expr {$ok ? {} : [list "short ramp: v_n2 is $value V, outside its window 1.50 V to 1.90 V at tt"]}]
        expect_judgement [window_run [dict create SIGNOFF_DIR $run_folder SIGNOFF_CORNER tt] [list $window]] $ok $lines
    }
}

# vds_m5 is the printed long_vdd less n3a, window 0.28 V to 0.48 V
bench_cases::case_test bench_startup_window_drain_edges {
    variable window
    foreach {drain ok} {0.2801 1 0.2799 0 0.4799 1 0.4801 0} {
        set n3a [expr {3.3 - $drain}]
        set run_folder [startup_log m5_$drain [dict create long_v_n3a $n3a]]
        set lines [expr {$ok ? {} : [list "long ramp: vds_m5 is $drain V, outside its window 0.28 V to 0.48 V at tt"]}]
        expect_judgement [window_run [dict create SIGNOFF_DIR $run_folder SIGNOFF_CORNER tt] [list $window]] $ok $lines
    }
}

bench_cases::case_test bench_startup_window_output_error_edges {
    variable window
    foreach {figure value ok} {short_out_error_mv 9.99 1 short_out_error_mv -9.99 1
                               short_out_error_mv -10.01 0 long_out_error_mv 10.01 0} {
        set run_folder [startup_log ${figure}_$value [dict create $figure $value]]
        set ramp [lindex [split $figure _] 0]
        set lines [expr {$ok ? {} : [list "$ramp ramp: the output error is $value mV, beyond 10 mV"]}]
        expect_judgement [window_run [dict create SIGNOFF_DIR $run_folder SIGNOFF_CORNER tt] [list $window]] $ok $lines
    }
}

# a limit cycle that the instant reading catches near its target
bench_cases::case_test bench_startup_window_output_swing_edges {
    variable window
    foreach {figure value ok} {short_out_error_max_mv 9.99 1 short_out_error_min_mv -9.99 1
                               long_out_error_max_mv 10.01 0 short_out_error_min_mv -10.01 0} {
        set run_folder [startup_log ${figure}_$value [dict create $figure $value]]
        set ramp [lindex [split $figure _] 0]
        set lines [expr {$ok ? {} : [list "$ramp ramp: the output error reaches $value mV in the microsecond before, beyond 10 mV"]}]
        expect_judgement [window_run [dict create SIGNOFF_DIR $run_folder SIGNOFF_CORNER tt] [list $window]] $ok $lines
    }
}

bench_cases::case_test bench_startup_window_refuses_missing_log {
    variable folder
    variable window
    set empty [file join $folder window empty]
    file delete -force $empty
    file mkdir $empty
    expect_refusal [window_run [dict create SIGNOFF_DIR $empty SIGNOFF_CORNER tt] [list $window]] "*$empty/run.log: not found*"
}

bench_cases::case_test bench_startup_window_refuses_missing_figure {
    variable window
    set run_folder [startup_log missing_figure {} long_v_g8]
    expect_refusal [window_run [dict create SIGNOFF_DIR $run_folder SIGNOFF_CORNER tt] [list $window]] \
        "*$run_folder/run.log: no figure long_v_g8*"
}

bench_cases::case_test bench_startup_window_refuses_garbled_figure {
    variable window
    set run_folder [startup_log garbled_figure [dict create short_v_n2 nan]]
    expect_refusal [window_run [dict create SIGNOFF_DIR $run_folder SIGNOFF_CORNER tt] [list $window]] \
        "*$run_folder/run.log: short_v_n2 is 'nan', not a number*"
}

bench_cases::case_test bench_startup_window_refuses_garbled_lines {
    set run_folder [startup_log right {}]
    set failures {}
    foreach {name old new} {
        short_line   {window tt v_tail 0.45 0.65} {{window tt v_tail 0.45}}
        keyword      {window tt v_tail 0.45 0.65} {{windows tt v_tail 0.45 0.65}}
        quantity     {window tt v_g3 1.30 1.90}   {{window tt v_g5 1.30 1.90}}
        number       {window tt v_n2 1.50 1.90}   {{window tt v_n2 1.50 1,90}}
        reversed     {window tt vds_m1 0.30 0.50} {{window tt vds_m1 0.50 0.30}}
        second       {window tt v_g4 1.30 1.90}   {{window tt v_g4 1.30 1.90} {window tt v_g4 1.20 1.90}}
    } {
        lassign [window_copy $name $old $new] path line
        if {$name eq "second"} { incr line }
        set result [window_run [dict create SIGNOFF_DIR $run_folder SIGNOFF_CORNER tt] [list $path]]
        if {[catch {expect_refusal $result "*$path:$line:*"} message]} { lappend failures "$name: $message" }
    }
    assert {[llength $failures] == 0} [join $failures "; "]
}

bench_cases::case_test bench_startup_window_refuses_missing_window_file {
    set run_folder [startup_log right {}]
    expect_refusal [window_run [dict create SIGNOFF_DIR $run_folder SIGNOFF_CORNER tt] tests/cases/macromodels/none.window] \
        "*tests/cases/macromodels/none.window: not found*"
}

bench_cases::case_test bench_startup_window_refuses_corner_without_window {
    variable window
    set run_folder [startup_log right {}]
    expect_refusal [window_run [dict create SIGNOFF_DIR $run_folder SIGNOFF_CORNER ss_hot_low] [list $window]] \
        "*$window: no window for corner 'ss_hot_low'*"
}

bench_cases::case_test bench_startup_window_refuses_corner_missing_quantity {
    set run_folder [startup_log right {}]
    set path [lindex [window_copy no_g8 {window tt v_g8 1.70 2.20} {}] 0]
    expect_refusal [window_run [dict create SIGNOFF_DIR $run_folder SIGNOFF_CORNER tt] [list $path]] \
        "*$path: corner 'tt' has no window for v_g8*"
}

bench_cases::case_test bench_startup_window_refuses_unset_environment {
    variable window
    set run_folder [startup_log right {}]
    expect_refusal [window_run [dict create SIGNOFF_CORNER tt] [list $window]] "*SIGNOFF_DIR is not set*"
    expect_refusal [window_run [dict create SIGNOFF_DIR $run_folder] [list $window]] "*SIGNOFF_CORNER is not set*"
    expect_refusal [window_run [dict create SIGNOFF_DIR $run_folder SIGNOFF_CORNER tt] {}] "*usage*WINDOW_FILE*"
}

# tools/bench.tcl

bench_cases::case_test bench_tool_refuses_missing_deck {
    variable parameters
    expect_error {benches/no_such_bench.sp: not found} {
        crubs::bench::run benches/no_such_bench.sp build/tests/benches/missing_deck \
            -cell tests/cases/macromodels/single_pole.spice -parameters $parameters
    }
}

bench_cases::case_test bench_tool_refuses_missing_cell {
    expect_error {*tests/cases/macromodels/no_such_cell.spice*} {
        run mc no_such_cell no_such_cell
    }
}

bench_cases::case_test bench_tool_refuses_replace_not_in_bench {
    expect_error {benches/ac.sp: the text to replace, 'let gain = v(out) / v(inp)', is not in the bench} {
        run ac single_pole replace_not_in_bench -replace [dict create {let gain = v(out) / v(inp)} {let gain = v(out)}]
    }
}

bench_cases::case_test bench_tool_reads_locked_corner {
    set corner [crubs::bench::corner signoff/boosted_opamp_sky130.limits.toml tt]
    foreach {key expected} {name tt process tt vdd 3.3 temp 27 ibias 10e-6} {
        assert {[dict get $corner $key] eq $expected} "tt: $key is [dict get $corner $key], the limits say $expected"
    }
}

bench_cases::case_test bench_tool_refuses_corner_without_temp {
    expect_error {tests/cases/bench/garbled_corners.limits.toml: corner ss_hot_low has no temp} {
        crubs::bench::corner tests/cases/bench/garbled_corners.limits.toml ss_hot_low
    }
}

bench_cases::case_test bench_tool_refuses_corner_unquoted_name {
    expect_error {tests/cases/bench/garbled_corners.limits.toml: no corner 'sf_cold_low'} {
        crubs::bench::corner tests/cases/bench/garbled_corners.limits.toml sf_cold_low
    }
}

bench_cases::case_test bench_tool_refuses_corner_vdd_not_number {
    expect_error {tests/cases/bench/garbled_corners.limits.toml*ff_cold_high*vdd*} {
        crubs::bench::corner tests/cases/bench/garbled_corners.limits.toml ff_cold_high
    }
}

bench_cases::case_test bench_tool_reports_ngspice_error {
    variable parameters
    foreach deck {ngspice_error control_error} {
        set log build/tests/benches/$deck/run.log
        expect_error "$log: ngspice *" {
            crubs::bench::run tests/cases/bench/$deck.sp build/tests/benches/$deck \
                -cell tests/cases/macromodels/single_pole.spice -parameters $parameters
        }
    }
}

# printed against hand, for the record
write_text build/tests/benches_against_hand.txt [join [concat \
    [list [format "%-40s %14s %14s %10s" figure printed hand tolerance]] $bench_cases::table] \n]\n

# No bench is copied per kit: the [[bench]] entries of the two sign-off
# configurations are the same but for the startup post script's window file
test bench_entries_are_the_same_on_both_kits {
    set entries {}
    foreach kit {sky130 sg13g2} {
        set text [read_text signoff/boosted_opamp_$kit.toml]
        set blocks [regexp -all -inline {\[\[bench\]\]\n(?:[a-z_]+ = [^\n]*\n)+} $text]
        assert {[llength $blocks] == 5} "signoff/boosted_opamp_$kit.toml has [llength $blocks] \[\[bench\]\] entries, not 5"
        dict set entries $kit [string map [list design/$kit/ design/KIT/] [join $blocks \n]]
    }
    assert {[dict get $entries sky130] eq [dict get $entries sg13g2]} \
        "the \[\[bench\]\] entries differ between the kits:\n[dict get $entries sky130]\n---\n[dict get $entries sg13g2]"
}
