# second pole with finite cascode gm (design review DR15): ngspice poles against the hand quadratic
proc ngspice_poles {deck log} {
    if {[auto_execok ngspice] eq ""} { error "ngspice is not on the path" }
    set ::env(OMP_NUM_THREADS) 1
    if {[catch {exec ngspice -b $deck > $log 2>@1} message]} {
        error "ngspice failed on $deck ($message), see $log"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    set poles {}
    foreach {- real imaginary} [regexp -all -inline -line {^pole\(\d+\)\s*=\s*(\S+),\s*(\S+)$} $text] {
        if {![string is double -strict $real] || ![string is double -strict $imaginary]} {
            error "$log: unreadable pole '$real,$imaginary'"
        }
        lappend poles [list $real $imaginary]
    }
    if {[llength $poles] == 0} { error "$log: ngspice printed no poles" }
    return $poles
}

test second_pole_pair_matches_quadratic {
    set poles [ngspice_poles tests/cases/second_pole/cascode_quadratic.spice build/tests/cascode_quadratic.log]

    # 1 + s C2 (CL + 2 Cc) / (2 gm10 Cc) + s^2 C2 CL / (2 gm10 gmc), at the deck's values
    set gm10 1e-3; set gmc 0.67e-3; set cc 2.65e-12; set c2 0.25e-12; set cl 10e-12
    set first [expr {$c2 * ($cl + 2 * $cc) / (2 * $gm10 * $cc)}]
    set second [expr {$c2 * $cl / (2 * $gm10 * $gmc)}]
    set pi [expr {acos(-1)}]
    set expected_frequency [expr {1 / sqrt($second) / (2 * $pi)}]
    set expected_quality [expr {sqrt($second) / $first}]

    set pair {}
    foreach pole $poles {
        if {[lindex $pole 1] > 0} { lappend pair $pole }
    }
    assert {[llength $pair] == 1} "expected one complex pair, got poles $poles"
    lassign [lindex $pair 0] real imaginary
    set frequency [expr {hypot($real, $imaginary) / (2 * $pi)}]
    set quality [expr {hypot($real, $imaginary) / (-2 * $real)}]
    assert {abs($frequency / $expected_frequency - 1) < 0.03} \
        "pair at [format %.1f [expr {$frequency / 1e6}]] MHz, quadratic gives [format %.1f [expr {$expected_frequency / 1e6}]] MHz"
    assert {abs($quality / $expected_quality - 1) < 0.05} \
        "pair Q [format %.2f $quality], quadratic gives [format %.2f $expected_quality]"
}

test second_pole_has_no_real_pole_at_220_mhz {
    set poles [ngspice_poles tests/cases/second_pole/cascode_quadratic.spice build/tests/cascode_quadratic_real.log]
    set pi [expr {acos(-1)}]
    foreach pole $poles {
        lassign $pole real imaginary
        set frequency [expr {hypot($real, $imaginary) / (2 * $pi)}]
        assert {abs($frequency / 220e6 - 1) > 0.1} "a pole lies at [format %.1f [expr {$frequency / 1e6}]] MHz"
    }
}
