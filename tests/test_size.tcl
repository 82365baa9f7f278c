# The size command: its choices of worst corner, its hand-checkable figures,
# its refusals, and the sized design against the small-signal netlist
source tests/helpers.tcl
foreach part {errors kit table lookup equations spec opamp small_signal poles size} { source sizer/$part.tcl }

namespace eval size_tests {
    variable sizing build/sizing/sky130
    variable spec spec/boosted_opamp.spec
}

# name = value lines of a figures file -> dict
proc size_tests::figures {path} {
    if {![file readable $path]} { error "$path: not found (make sizing writes it)" }
    set figures {}
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {![regexp {^(\S+) = (\S+)$} $line -> name value]} { error "$path:$number: unreadable line '$line'" }
        dict set figures $name $value
    }
    return $figures
}

# device lines of a sizes file -> dict NAME -> dict of its keys
proc size_tests::devices {path} {
    if {![file readable $path]} { error "$path: not found" }
    set devices {}
    foreach line [split [read_text $path] \n] {
        if {[lindex $line 0] eq "device"} { dict set devices [lindex $line 1] [lrange $line 2 end] }
    }
    if {[dict size $devices] == 0} { error "$path: no device lines" }
    return $devices
}

# Corners whose predicted phase margin is more than 5 degrees from the
# small-signal netlist's, or whose unity-gain frequency is more than 10 %
# from it, or where either has none. The model holds the tail where the pair
# splits the signal current, which the netlist does not, and that leaves about
# 2.5 degrees between them in the run of the committed sizing.
proc size_tests::margin_disagreements {figures} {
    set found {}
    dict for {name value} $figures {
        if {![regexp {^(\w+)\.pm_deg$} $name -> corner]} continue
        set simulated [dict get $figures $corner.simulated_pm_deg]
        set frequency [dict get $figures $corner.ugf_hz]
        set simulated_frequency [dict get $figures $corner.simulated_ugf_hz]
        if {"none" in [list $value $simulated $frequency $simulated_frequency]
            || abs($value - $simulated) > 5.0 || abs($frequency / $simulated_frequency - 1) > 0.1} {
            lappend found "$corner: predicted $value deg at $frequency Hz, simulated $simulated deg at $simulated_frequency Hz"
        }
    }
    return $found
}

# Right-half-plane poles of a small-signal model at a corner, open loop and follower
proc size_tests::right_poles {model corner} {
    set right {}
    foreach follower {0 1} {
        lappend right {*}[crubs::size::right_half_plane [crubs::poles::poles $model $corner {} $follower]]
    }
    return $right
}

namespace eval size_tests {

# worst corners, each picked from two unequal values given in both orders
test size_worst_phase_margin_both_orders {
    foreach corner_results {
        {a {loop {pm_deg 61.0}} b {loop {pm_deg 70.0}}}
        {b {loop {pm_deg 70.0}} a {loop {pm_deg 61.0}}}
    } {
        set worst [crubs::size::phase_margin_worst $corner_results]
        assert {$worst eq {a 61.0}} "picked $worst from $corner_results"
    }
}

test size_worst_headroom_both_orders {
    set low {points {0 {figures {M1 {margin 0.080}}} 1 {figures {M1 {margin 0.070}}}}}
    set high {points {0 {figures {M1 {margin 0.120}}} 1 {figures {M1 {margin 0.150}}}}}
    set low_swapped {points {0 {figures {M1 {margin 0.070}}} 1 {figures {M1 {margin 0.080}}}}}
    foreach corner_results [list [list a $low b $high] [list b $high a $low] [list b $high a $low_swapped]] {
        set worst [crubs::size::headroom_worst $corner_results M1]
        assert {[lindex $worst 0] eq "a" && abs([lindex $worst 1] - 0.070) < 1e-12} "picked $worst"
    }
}

# a margin just under and just over each limit
test size_headroom_limits {
    set point {common_mode 1.65}
    foreach {corner margin expected} {
        tt 0.0999 1  tt 0.1001 0  ss_hot_low 0.0499 1  ss_hot_low 0.0501 0
    } {
        set corner_results [list $corner [list points [list 0 [list point $point figures [list M1 [list margin $margin] MR [list margin -1.0]]]]]]
        set problems [crubs::size::headroom_problems $corner_results 0.100 0.050]
        assert {[llength $problems] == $expected} "$corner at $margin V: [join $problems {; }]"
    }
}

# DR21: 15.4 pF x 0.1 V x 2 pi x 18 MHz
test size_slew_current_hand_calculation {
    set current [crubs::opamp::slew_current 10e-12 2.7e-12 0.1 18e6]
    set hand [expr {15.4e-12 * 0.1 * 2 * acos(-1) * 18e6}]
    assert {abs($current / $hand - 1) < 1e-6 && abs($current - 174.2e-6) < 0.1e-6} \
        "slew current [format %.2f [expr {$current * 1e6}]] uA, hand [format %.2f [expr {$hand * 1e6}]] uA"
}

# the reference current per corner, against the ibias of the locked limits
test size_reference_current_follows_the_limits {
    set text [read_text signoff/boosted_opamp_sky130.limits.toml]
    set kit [crubs::kit::load sky130]
    set count 0
    foreach block [lrange [split [string map {"\[\[corner\]\]" \x01} $text] \x01] 1 end] {
        if {![regexp {name = "(\w+)"} $block -> corner] || ![regexp {ibias = ([0-9.e-]+)} $block -> ibias]} continue
        set process [dict get [crubs::kit::corner $kit $corner] process]
        set ours [expr {10e-6 * [crubs::opamp::bias_scale $process 0.1]}]
        assert {abs($ours - $ibias) < 1e-12} "$corner: the tool takes $ours A, the limits $ibias A"
        incr count
    }
    assert {$count == 7} "read $count corners of the limits file"
}

# DR1: a second stage pinned near the equation-16 point (M9 at 14 uA, M10
# long) leaves too little margin, and size refuses it
test size_refuses_the_equation_16_point {
    set result [run_crubs sizer size {--kit sky130 --spec tests/cases/spec/equation_16_point.spec --out build/tests/size/equation_16_point}]
    assert {[dict get $result status] == 3} "exit [dict get $result status]: [dict get $result stderr]"
    assert {[string match "size: no second stage within the current budget gives the phase margin of 55.0 deg*" \
        [dict get $result stderr]]} [dict get $result stderr]
}

# DR13: every device of the committed sizes has a characterised finger width
test size_sizes_use_characterised_finger_widths {
    set kit [crubs::kit::load sky130]
    set widths [dict get $kit defaults finger_widths]
    set models [lmap device {nmos pmos} { dict get [crubs::kit::device $kit $device] model }]
    dict for {name device} [size_tests::devices design/sky130/boosted_opamp.sizes] {
        assert {[dict get $device finger_width] in $widths} "$name has finger width [dict get $device finger_width]"
        assert {[dict get $device model] in $models} "$name has model [dict get $device model]"
    }
}

# DR3: no pole of the sized design in the right half-plane
test size_no_right_half_plane_pole {
    foreach corner {tt ff_cold_high} {
        set right [size_tests::right_poles sizer/model/small_signal.sp $corner]
        assert {[llength $right] == 0} "$corner: right-half-plane poles $right"
    }
}

# The netlist's pole pair at tt nearest a pair of the figures, against it
# within 10 % in frequency and in Q
proc ::size_tests::pair_against_netlist {frequency_key quality_key what} {
    set sizing $::size_tests::sizing
    set figures [size_tests::figures $sizing/figures.txt]
    set want_frequency [dict get $figures $frequency_key]
    set want_quality [dict get $figures $quality_key]
    set poles [crubs::poles::poles $sizing/small_signal.sp tt {} 0]
    lassign [crubs::size::nearest_pair $poles $want_frequency] frequency quality
    assert {$frequency ne ""} "no complex pair in $poles"
    assert {abs($frequency / $want_frequency - 1) < 0.1} \
        "pair at [format %.1f [expr {$frequency / 1e6}]] MHz, $what gives [format %.1f [expr {$want_frequency / 1e6}]] MHz"
    assert {abs($quality / $want_quality - 1) < 0.1} "pair Q [format %.2f $quality], $what gives [format %.2f $want_quality]"
}

# DR15: the tool's second-pole pair against the netlist's poles at tt
test size_pair_against_netlist_poles {
    size_tests::pair_against_netlist tt.pair_hz tt.pair_q "the tool"
}

# DR15: the closed quadratic, which leaves out the cascodes' source
# capacitance and the boosters, against the same netlist pair
test size_closed_pair_against_netlist_poles {
    size_tests::pair_against_netlist tt.closed_pair_hz tt.closed_pair_q "the quadratic"
}

# the predicted phase margin within 5 degrees of the small-signal netlist's
test size_margin_against_netlist {
    set sizing $::size_tests::sizing
    set found [size_tests::margin_disagreements [size_tests::figures $sizing/figures.txt]]
    assert {[llength $found] == 0} [join $found "; "]
}

# M1's VDS at tt as a hand calculation from the tables: VGS of MGB1 minus VGS of MLS1, whose
# source sits VDS1 above the tail (so its VSB is the tail plus VDS1)
test size_headroom_of_m1_by_hand {
    set sizing $::size_tests::sizing
    set figures [size_tests::figures $sizing/figures.txt]
    set devices [size_tests::devices $sizing/boosted_opamp.sizes]
    set value [list apply {{figures name} { dict get $figures tt.cm0.$name }} $figures]
    set tail [{*}$value M1.vsb]
    set vds1 [{*}$value M1.vds]
    set gate {}
    foreach name {MGB1 MLS1} vsb [list $tail [expr {$tail + $vds1}]] {
        set device [dict get $devices $name]
        set path [crubs::lookup::table build/tables/sky130 sky130 nmos [dict get $device finger_width] tt]
        set current [expr {[dict get $device current_ua] * 1e-6 / [dict get $device fingers]}]
        dict set gate $name [dict get [crubs::lookup::point $path id $current [dict get $device length] \
            [{*}$value $name.vds] $vsb] vgs]
    }
    set hand [expr {[dict get $gate MGB1] - [dict get $gate MLS1]}]
    assert {abs($hand - $vds1) < 0.003} \
        "VDS1 [format %.4f $vds1] V from the tool, [format %.4f $hand] V from the tables in this test"
    set knee [dict get [crubs::lookup::knee_at_current \
        [crubs::lookup::table build/tables/sky130 sky130 nmos [dict get $devices M1 finger_width] tt] \
        [expr {[dict get $devices M1 current_ua] * 1e-6 / [dict get $devices M1 fingers]}] \
        [dict get $devices M1 length] $tail] knee]
    assert {abs(($vds1 - $knee) - [{*}$value M1.margin]) < 0.003} \
        "M1 margin [{*}$value M1.margin] V from the tool, [format %.4f [expr {$vds1 - $knee}]] V from the knee in this test"
}

# a specification that no sizing meets exits 3
test size_unmeetable_specification {
    set result [run_crubs sizer size {--kit sky130 --spec tests/cases/spec/unmeetable.spec --out build/tests/size/unmeetable}]
    assert {[dict get $result status] == 3} "exit [dict get $result status]: [dict get $result stderr]"
    assert {[string match "size: *" [dict get $result stderr]]} [dict get $result stderr]
}

# bad input: a missing table folder names the table
test size_missing_tables {
    file mkdir build/tests/size/no_tables
    set result [run_crubs sizer size {--kit sky130 --spec spec/boosted_opamp.spec --tables build/tests/size/no_tables --out build/tests/size/no_tables_out}]
    assert {[dict get $result status] == 2} "exit [dict get $result status]: [dict get $result stderr]"
    assert {[string match "build/tests/size/no_tables/*.tbl: table not found*" [dict get $result stderr]]} [dict get $result stderr]
}

# a garbled specification line through the command: exit 2 naming the line
test size_garbled_specification {
    set result [run_crubs sizer size {--kit sky130 --spec tests/cases/spec/garbled.spec --out build/tests/size/garbled}]
    assert {[dict get $result status] == 2} "exit [dict get $result status]: [dict get $result stderr]"
    assert {[string match "tests/cases/spec/garbled.spec:3: *" [dict get $result stderr]]} [dict get $result stderr]
}

# a specification whose supply range the kit's corners do not reach
test size_supply_beyond_the_corners {
    expect_refusal [run_crubs sizer size {--kit sky130 --spec tests/cases/spec/supply_beyond_corners.spec --out build/tests/size/supply_beyond}] 2 \
        "tests/cases/spec/supply_beyond_corners.spec: the supply range 2.7 to 3.8 V is not covered by the corners of kit sky130, which run from 2.7 to 3.6 V"
}

test size_unknown_option {
    expect_refusal [run_crubs sizer size {--kit sky130 --spec spec/boosted_opamp.spec --corner tt}] 2 \
        "size: unknown option --corner (known: --kit, --spec, --tables, --out)"
}

# a deliberate bug that sizes with the printed equation 12 must fail the
# margin or the right-half-plane test
test size_planted_printed_equation_12 {
    set copy build/tests/size/planted_equation_12
    file delete -force $copy
    file mkdir $copy
    file copy sizer $copy/sizer
    if {[catch {exec patch -f -p1 -s -d $copy < tests/planted/printed_equation_12.patch} message]} {
        error "the planted patch does not apply: $message"
    }
    set result [run_crubs $copy/sizer size [list --kit sky130 --spec spec/boosted_opamp.spec --out $copy/out]]
    if {[dict get $result status] ni {0 3}} {
        error "the patched size exited [dict get $result status]: [dict get $result stderr]"
    }
    set found [size_tests::margin_disagreements [size_tests::figures $copy/out/figures.txt]]
    set right {}
    foreach corner {tt ff_cold_high} {
        lappend right {*}[size_tests::right_poles $copy/out/small_signal.sp $corner]
    }
    assert {[llength $found] > 0 || [llength $right] > 0} \
        "the sizing with the printed equation 12 passed both the margin and the right-half-plane tests"
}

}
