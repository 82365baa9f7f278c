# The size command: its choices of worst corner, its hand-checkable figures,
# its refusals, and the sized design against the small-signal netlist
source tests/helpers.tcl
foreach part {errors kit table lookup equations spec topology opamp small_signal poles size} { source sizer/$part.tcl }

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
    set out build/tests/size/equation_16_point
    file mkdir $out
    write_text [file join $out boosted_opamp.sizes] "an earlier sizing's file, which no longer holds\n"
    set result [run_crubs sizer size [list --kit sky130 --spec tests/cases/spec/equation_16_point.spec --out $out]]
    assert {[dict get $result status] == 3} "exit [dict get $result status]: [dict get $result stderr]"
    assert {[string match "size: no count of units per Cc can be sized:\n  2 units: in the second stage with the final Cgb step: no second stage within the current budget gives the phase margin of 55.0 deg*\nreport: $out/sizing_sky130.md" \
        [string trim [dict get $result stderr]]]} [dict get $result stderr]

    # the report so far names the step and the best figure, and the earlier
    # sizes are gone
    set report [read_text [file join $out sizing_sky130.md]]
    assert {[string match "# Sizing of boosted_opamp on sky130, stopped*" $report]} "report begins '[string range $report 0 60]'"
    assert {[regexp {The count that came furthest is 2 units, which stopped in the second stage with the final Cgb step: no second stage [^\n]*gives -?[0-9.]+ deg\. That is the best figure reached\.} $report]} $report
    assert {[regexp {\| 2 \| 0\.918 \| second stage with the final Cgb \| } $report]} $report
    assert {![file exists [file join $out boosted_opamp.sizes]]} "the earlier sizes file was left in $out"
}

# the stopped count that came furthest, in both orders, and the first of two
# that stopped in the same step
test size_furthest_stopped_count_both_orders {
    set early [dict create units 2 failure_step offset]
    set late [dict create units 4 failure_step shifters]
    set other [dict create units 6 failure_step shifters]
    foreach {tried expected} [list [list $early $late] 4 [list $late $early] 4 [list $late $other] 4 [list $other $late] 6] {
        set units [dict get [crubs::size::furthest_trial $tried] units]
        assert {$units == $expected} "[lmap trial $tried {dict get $trial units}] gave $units, expected $expected"
    }
    expect_error {count 8 stopped in no known step*} {
        crubs::size::furthest_trial [list [dict create units 8 failure_step nowhere]]
    }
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

# every finger count of the committed sizes is a whole multiple of its role's
# in the kit file, and every role of a pattern is there
test size_fingers_whole_multiples_of_the_role {
    set kit [crubs::kit::load sky130]
    set seen {}
    dict for {name device} [size_tests::devices design/sky130/boosted_opamp.sizes] {
        set role [dict get $device role]
        if {$role eq "startup_bypass"} continue
        set multiple [dict get $kit roles $role multiple]
        assert {[dict get $device fingers] % $multiple == 0} \
            "$name ($role) has [dict get $device fingers] fingers, not a whole multiple of $multiple"
        dict set seen $role $multiple
    }
    foreach {role multiple} {input_pair 4 cascode_n 2 mirror 2 cascode_p 2} {
        assert {[dict exists $seen $role] && [dict get $seen $role] == $multiple} "role $role has multiple [dict get $kit roles $role multiple], not $multiple"
    }
}

# the widest finger that keeps a device within the factor, rounded up to the
# multiple, whatever the order of the widths
test size_fingers_widest_within_factor {
    foreach widths {{2 5} {5 2}} {
        # 174 um of pair: 35 fingers of 5 um, up to 36 for a multiple of 4
        set got [crubs::size::fingers 174.0 $widths 4]
        assert {$got eq {5 36}} "174 um as $got with widths $widths"
        # 1.9 um: one 5 um finger is 2.6 times too wide, so one 2 um finger
        set got [crubs::size::fingers 1.9 $widths 1]
        assert {$got eq {2 1}} "1.9 um as $got with widths $widths"
        # 3.4 um per unit: 5 um is 1.47 times, just inside the factor of 1.5
        set got [crubs::size::fingers 3.4 $widths 1]
        assert {$got eq {5 1}} "3.4 um as $got with widths $widths"
        # 3.3 um per unit: 5 um is 1.52 times, just past it, so two of 2 um
        set got [crubs::size::fingers 3.3 $widths 1]
        assert {$got eq {2 2}} "3.3 um as $got with widths $widths"
        # matched halves: 7 fingers of 5 um round up to 8
        set got [crubs::size::fingers 34.0 $widths 2]
        assert {$got eq {5 8}} "34 um as $got with widths $widths"
    }
}

# a count is passed over where its worst margin clears the row by less than
# the kit's measured error, and accepted just past it, or where a row is unmet
test size_count_margin_against_error {
    foreach {pm unmet accepted} {
        59.99 {} 0  60.01 {} 1  60.0 {} 1  70.0 {{headroom: M1 at tt}} 0
    } {
        lassign [crubs::size::count_verdict $pm 55 5.0 $unmet] verdict reason
        assert {$verdict == $accepted} "$pm deg with unmet '$unmet': verdict $verdict ($reason)"
    }
    set reason [lindex [crubs::size::count_verdict 59.99 55 5.0 {}] 1]
    assert {[string match "phase margin at CORNER: 60.0 deg predicted, which clears the 55 deg row by 5.0 deg, less than*" $reason]} $reason
}

# candidates of the count choice, each as count_figures gives them
proc ::size_tests::candidate {units pm ugf current accepted} {
    dict create units $units cc [expr {$units * 0.459e-12}] pm $pm pm_corner ff_cold_high \
        ugf 10.6e6 ugf_corner ss_hot_low ugf_tt $ugf current $current \
        accepted $accepted reason "" error 5.0 targets {65.0 18e6}
}

# the accepted count nearest the targets, tried in both orders; the least
# current among equally near counts, in both orders; none when none is
# accepted; and the best margin among counts that are not
test size_count_choice_both_orders {
    set near [size_tests::candidate 6 63.0 16.6e6 400e-6 1]
    set far [size_tests::candidate 8 60.5 16.6e6 380e-6 1]
    set refused [size_tests::candidate 10 64.9 18e6 300e-6 0]
    foreach order [list [list $near $far $refused] [list $refused $far $near]] {
        set chosen [crubs::size::choose_count $order]
        assert {$chosen == 6} "took $chosen units from [lmap c $order { dict get $c units }]"
    }
    set costly [size_tests::candidate 4 63.0 16.6e6 420e-6 1]
    set cheap [size_tests::candidate 6 63.05 16.6e6 400e-6 1]
    foreach order [list [list $costly $cheap] [list $cheap $costly]] {
        set chosen [crubs::size::choose_count $order]
        assert {$chosen == 6} "took $chosen units of equally near counts"
    }
    assert {[crubs::size::choose_count [list $refused]] eq ""} "a count was taken though none is accepted"
    set lower [size_tests::candidate 4 57.2 16.6e6 390e-6 0]
    set higher [size_tests::candidate 6 59.0 16.6e6 398e-6 0]
    foreach order [list [list $lower $higher] [list $higher $lower]] {
        set closest [crubs::size::closest_count $order]
        assert {$closest == 6} "closest was $closest units"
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
# margin or the right-half-plane test, or find no second stage for the count
# that the tool sizes
test size_planted_printed_equation_12 {
    set copy build/tests/size/planted_equation_12
    file delete -force $copy
    file mkdir $copy
    file copy sizer $copy/sizer
    if {[catch {exec patch -f -p1 -s -d $copy < tests/planted/printed_equation_12.patch} message]} {
        error "the planted patch does not apply: $message"
    }
    # the committed count, so that the copy sizes one count only
    set line [lsearch -inline -regexp [split [read_text design/sky130/boosted_opamp.sizes] \n] {^capacitor CC1 }]
    set spec $copy/boosted_opamp.spec
    write_text $spec "[read_text spec/boosted_opamp.spec]compensation_units [dict get [lrange $line 2 end] units] units\n"
    set result [run_crubs $copy/sizer size [list --kit sky130 --spec $spec --out $copy/out]]
    if {[dict get $result status] ni {0 3}} {
        error "the patched size exited [dict get $result status]: [dict get $result stderr]"
    }

    # the unpatched tool sizes this count (make sizing), so a copy that finds
    # no second stage for it has been caught
    if {![file exists $copy/out/figures.txt]} {
        assert {[string match "*no second stage within the current budget gives the phase margin*" [dict get $result stderr]]} \
            "the patched size wrote no figures and gave no margin refusal: [dict get $result stderr]"
        return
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

# The size command run from FOLDER on a copy of the project's specification
# with LINES added, kept at spec/boosted_opamp.spec there so that the
# outputs' first lines name the same command: dict of status and stderr
proc size_tests::run_variant {folder lines} {
    file delete -force $folder
    file mkdir $folder/spec
    write_text $folder/spec/boosted_opamp.spec "[read_text spec/boosted_opamp.spec][join $lines \n]\n"
    set tables [file normalize build/tables/sky130]
    set status 0
    set here [pwd]
    cd $folder
    try {
        exec [info nameofexecutable] [file join $here sizer crubs.tcl] size --kit sky130 \
            --spec spec/boosted_opamp.spec --tables $tables --out out > stdout.txt 2> stderr.txt
    } trap CHILDSTATUS {- options} {
        set status [lindex [dict get $options -errorcode] 2]
    } finally {
        cd $here
    }
    return [dict create status $status stderr [read_text $folder/stderr.txt] out $folder/out]
}

# the count that make sizing chose, given back as the override, writes the
# same sizes file byte for byte
test size_override_of_the_chosen_count_writes_equal_sizes {
    set sizes $::size_tests::sizing/boosted_opamp.sizes
    set line [lsearch -inline -regexp [split [read_text $sizes] \n] {^capacitor CC1 }]
    if {$line eq ""} { error "$sizes: no line for CC1" }
    set units [dict get [lrange $line 2 end] units]
    set result [size_tests::run_variant build/tests/size/override [list "compensation_units $units units"]]
    assert {[dict get $result status] == 0} "exit [dict get $result status]: [dict get $result stderr]"
    set written [read_text [dict get $result out]/boosted_opamp.sizes]
    assert {$written eq [read_text $sizes]} "the override of $units units writes another sizes file than $sizes"
}

# an override whose margin can't clear the row by the kit's error exits 3,
# naming the row and the corner
test size_override_that_misses_a_row {
    set result [size_tests::run_variant build/tests/size/override_short [list "compensation_units 4 units"]]
    assert {[dict get $result status] == 3} "exit [dict get $result status]: [dict get $result stderr]"
    set kit [crubs::kit::load sky130]
    set pattern {compensation: phase margin at (\w+): [0-9.]+ deg predicted, which clears the 55 deg row by [0-9.]+ deg}
    assert {[regexp $pattern [dict get $result stderr] -> corner] && [dict exists $kit corners $corner]} \
        [dict get $result stderr]
}

# overrides that are no count of pairs of units, refused with the file and line
test size_override_refused_values {
    set line [llength [split [read_text spec/boosted_opamp.spec] \n]]
    foreach {value message} {
        0 "compensation_units must lie in \[2, 40\] units, got 0 units"
        3 "compensation_units value '3' is odd; Cc is counted in pairs of units"
        2.5 "compensation_units value '2.5' is not a whole number"
        42 "compensation_units must lie in \[2, 40\] units, got 42 units"
    } {
        set result [size_tests::run_variant build/tests/size/override_$value [list "compensation_units $value units"]]
        set first [lindex [split [dict get $result stderr] \n] 0]
        assert {[dict get $result status] == 2 && $first eq "spec/boosted_opamp.spec:$line: $message"} \
            "$value units: exit [dict get $result status] with '$first'"
    }
}

# the wiring allowance of the kit in the model: each node's capacitance to
# ground grows by its allowance, and the small-signal netlist carries it at
# every corner
test size_wiring_allowance_in_model_and_netlist {
    set kit [crubs::kit::load sky130]
    set wiring [dict get $kit wiring]
    set figures {}
    foreach {name -} [crubs::opamp::device_rows] {
        dict set figures $name {gm 1e-4 gmb 1e-5 gds 1e-6 cgg 2e-15 cgd 5e-16 cdd 1e-15 cm 0.0}
    }
    set bare [crubs::opamp::signal_model $figures 2e-12 10e-12 0.6e-12 0.8e-12 {}]
    set wired [crubs::opamp::signal_model $figures 2e-12 10e-12 0.6e-12 0.8e-12 $wiring]
    set nodes [dict get $bare nodes]
    dict for {node allowance} $wiring {
        set index [lsearch -exact $nodes $node]
        assert {$index >= 0} "the model has no node $node"
        set added [expr {[lindex [dict get $wired c] $index $index] - [lindex [dict get $bare c] $index $index]}]
        assert {abs($added - $allowance) < 1e-6 * $allowance} "$node gains [format %.4g $added] F, its allowance is $allowance F"
    }
    set text [read_text sizer/model/small_signal.sp]
    foreach corner [dict keys [dict get $kit corners]] {
        dict for {node allowance} $wiring {
            set section [lindex [regexp -inline "\\.lib $corner\n(.*?)\\.endl $corner" $text] 1]
            assert {[regexp "\\.param p_CW_${node}_value=(\\S+)" $section -> value] && abs($value / $allowance - 1) < 1e-5} \
                "$corner: CW_$node is '[expr {[info exists value] ? $value : "missing"}]', the kit's allowance $allowance F"
        }
    }
    assert {[regexp -line {^CW_n2 n2 0 } $text]} "sizer/model/small_signal.sp has no CW_n2 instance from n2 to ground"
}
