# The wiring check of extracted netlists against the kit's allowances, on hand-written cases
source tests/helpers.tcl

namespace eval wiring_tests {
    variable cases tests/cases/wiring
    variable folder build/tests/wiring
    # The cases are written around these allowances in fF, the first
    # estimates of DR24, so that they stay just past or just inside them
    # whatever the sky130 kit file allows after a measurement: each runs on a
    # copy of that kit file with only its wiring_allowance line replaced.
    variable case_allowances {n1 50 n2 30 n3 50 n4 50 out 100}
    variable case_kit build/tests/wiring/case_kit.tcl
}

proc wiring_tests::write_case_kit {} {
    variable case_allowances
    variable case_kit
    variable folder
    file mkdir $folder
    set text [read_text sizer/kits/sky130.tcl]
    set count [regsub -line {^wiring_allowance \{[^\n]*\}$} $text "wiring_allowance {$case_allowances}" text]
    if {$count != 1} { error "sizer/kits/sky130.tcl: no single wiring_allowance line to replace" }
    set channel [open $case_kit w]
    puts -nonewline $channel $text
    close $channel
}
wiring_tests::write_case_kit

# The check on PATH for KIT: dict of status, stdout and stderr
proc wiring_tests::check {args} {
    variable folder
    file mkdir $folder
    set output [file join $folder stdout.txt]
    set errors [file join $folder stderr.txt]
    set status 0
    try {
        exec [info nameofexecutable] tools/wiring.tcl {*}$args >$output 2>$errors
    } trap CHILDSTATUS {- options} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    return [dict create status $status stdout [read_text $output] stderr [read_text $errors]]
}

proc wiring_tests::case {name {kit ""}} {
    variable cases
    variable case_kit
    if {$kit eq ""} { set kit $case_kit }
    return [check [file join $cases $name.spice] $kit]
}

proc wiring_tests::expect_status {result status} {
    if {[dict get $result status] != $status} {
        error "expected exit $status, got exit [dict get $result status] with\n[string trim [dict get $result stdout]]\n[string trim [dict get $result stderr]]"
    }
}

# Printed rows: NODE -> {extracted allowance margin verdict}
proc wiring_tests::rows {result} {
    set found [dict create]
    set number {(-?[0-9]+\.[0-9]+)}
    foreach line [split [dict get $result stdout] \n] {
        if {[regexp "^(\\S+)\\s+$number\\s+$number\\s+$number\\s+(pass|FAIL)\$" $line \
                -> node extracted allowed margin verdict]} {
            dict set found $node [list $extracted $allowed $margin $verdict]
        }
    }
    return $found
}

proc wiring_tests::near {got want} {
    expr {[string is double -strict $got] && abs($got - $want) <= 0.0006}
}

# One row as printed: its figures within the printed 0.001 fF, and its verdict
proc wiring_tests::expect_row {result node extracted allowed verdict} {
    set found [rows $result]
    if {![dict exists $found $node]} { error "no row printed for $node:\n[dict get $result stdout]" }
    lassign [dict get $found $node] got_extracted got_allowed got_margin got_verdict
    set margin [expr {$allowed - $extracted}]
    if {![near $got_extracted $extracted] || ![near $got_allowed $allowed] || ![near $got_margin $margin]
            || $got_verdict ne $verdict} {
        error "$node: printed $got_extracted of $got_allowed fF, margin $got_margin, $got_verdict;\
            expected $extracted of $allowed fF, margin $margin, $verdict"
    }
}

proc wiring_tests::expect_verdicts {result verdicts} {
    set found [dict map {node row} [rows $result] { lindex $row 3 }]
    if {$found ne $verdicts} { error "verdicts '$found', expected '$verdicts'" }
}

proc wiring_tests::last_line {result} {
    return [lindex [split [string trim [dict get $result stdout]] \n] end]
}

# A refusal with exit 2 whose stderr matches PATTERN and no table printed
proc wiring_tests::expect_refused {result pattern} {
    set message [string trim [dict get $result stderr]]
    if {[dict get $result status] != 2 || ![string match $pattern $message]} {
        error "expected exit 2 with '$pattern', got exit [dict get $result status] with '$message'"
    }
    if {[dict size [rows $result]] > 0 || [string match "*wiring: pass*" [dict get $result stdout]]} {
        error "a refused netlist printed a table: [dict get $result stdout]"
    }
}

namespace eval wiring_tests {

# what the sky130 kit file allows, in fF, read here as the check reads it
test wiring_allowances_of_sky130 {
    set result [wiring_tests::case within sky130]
    foreach {node allowed} {n1 110 n2 40 n3 85 n4 135 out 100} {
        set printed [lindex [dict get [wiring_tests::rows $result] $node] 1]
        assert {[wiring_tests::near $printed $allowed]} "$node allowance printed as $printed fF, the kit file has $allowed"
    }
}

test wiring_every_node_within_passes {
    set result [wiring_tests::case within]
    wiring_tests::expect_status $result 0
    wiring_tests::expect_verdicts $result {n1 pass n2 pass n3 pass n4 pass out pass}
    set last [wiring_tests::last_line $result]
    assert {$last eq "wiring: pass, 5 nodes within their allowances"} "last line '$last'"
}

# within.spice by hand, in fF:
# n1 = Cw0 12.3456 + Cw1 4.5678 + Cw2 3.32419 = 20.23759
# n2 = Cw2 3.32419 + Cw3 8.1 + Cw4 2.17302 = 13.59721
# n3 = Cw5 15 + Cw6 2 = 17
# n4 = Cw7 10 + Cw8 3 = 13
# out = Cw4 2.17302 + Cw9 40 + Cw10 25 = 67.17302
# Cw11 (n1a to vss) and Cw12 (inp to inn) touch no wired node, and the MIM
# X8 from out to n1 is a device, so none of them count.
test wiring_sums_against_hand {
    set result [wiring_tests::case within]
    wiring_tests::expect_row $result n1 20.23759 50 pass
    wiring_tests::expect_row $result n2 13.59721 30 pass
    wiring_tests::expect_row $result n3 17 50 pass
    wiring_tests::expect_row $result n4 13 50 pass
    wiring_tests::expect_row $result out 67.17302 100 pass
}

# n2 = Cw4 to vss + Cw5 to n3, against 30 fF
test wiring_just_past_fails {
    set result [wiring_tests::case just_past]
    wiring_tests::expect_status $result 1
    wiring_tests::expect_row $result n2 30.1 30 FAIL
    wiring_tests::expect_verdicts $result {n1 pass n2 FAIL n3 pass n4 pass out pass}
    set last [wiring_tests::last_line $result]
    assert {$last eq "wiring: FAIL, 1 of 5 nodes over their allowances, worst n2 by 0.100 fF"} "last line '$last'"
}

# 20.000001 + 10 fF is 1e-5 fF past the 30 fF of n2, ten times the check's
# tolerance of 1e-6 fF, and fails with the margin in more digits than 0.000;
# 20.0000001 + 10 fF is 1e-7 fF past, inside that tolerance, and passes
test wiring_a_hair_past_fails {
    set result [wiring_tests::case hair_past]
    wiring_tests::expect_status $result 1
    set last [wiring_tests::last_line $result]
    assert {$last eq "wiring: FAIL, 1 of 5 nodes over their allowances, worst n2 by 1e-05 fF"} "last line '$last'"
}

test wiring_a_hair_inside_the_tolerance_passes {
    set result [wiring_tests::case hair_inside]
    wiring_tests::expect_status $result 0
    wiring_tests::expect_row $result n2 30 30 pass
}

test wiring_just_inside_passes {
    set result [wiring_tests::case just_inside]
    wiring_tests::expect_status $result 0
    wiring_tests::expect_row $result n2 29.9 30 pass
}

# 3.9 + 14.9 + 11.2 fF is 30 fF exactly, which the sum in doubles puts
# 4e-15 fF over
test wiring_at_limit_passes {
    set result [wiring_tests::case at_limit]
    wiring_tests::expect_status $result 0
    wiring_tests::expect_row $result n2 30 30 pass
}

# n1 over by 2 fF and n3 by 5 fF, and n2 over by 4 fF and out by 1 fF, each
# with the lines of either node first; the worst is the larger excess in fF
test wiring_worst_of_two_in_both_orders {
    foreach {first second worst by} {
        over_n1_n3_n1_first over_n1_n3_n3_first n3 5.000
        over_n2_out_n2_first over_n2_out_out_first n2 4.000
    } {
        set forward [wiring_tests::case $first]
        set backward [wiring_tests::case $second]
        foreach name [list $first $second] result [list $forward $backward] {
            wiring_tests::expect_status $result 1
            set last [wiring_tests::last_line $result]
            assert {$last eq "wiring: FAIL, 2 of 5 nodes over their allowances, worst $worst by $by fF"} \
                "$name: last line '$last'"
        }
        assert {[wiring_tests::rows $forward] eq [wiring_tests::rows $backward]} \
            "$first and $second print different tables:\n[dict get $forward stdout]\n[dict get $backward stdout]"
    }
    set result [wiring_tests::case over_n1_n3_n3_first]
    wiring_tests::expect_row $result n1 52 50 FAIL
    wiring_tests::expect_row $result n3 55 50 FAIL
    set result [wiring_tests::case over_n2_out_out_first]
    wiring_tests::expect_row $result n2 34 30 FAIL
    wiring_tests::expect_row $result out 101 100 FAIL
}

# Cw2 of 3 fF runs from n1 to n2: n1 48 + 3 = 51 fF and n2 27.5 + 3 = 30.5 fF,
# so both fail only when it counts for both
test wiring_capacitor_between_wired_nodes_counts_for_both {
    set result [wiring_tests::case shared]
    wiring_tests::expect_status $result 1
    wiring_tests::expect_row $result n1 51 50 FAIL
    wiring_tests::expect_row $result n2 30.5 30 FAIL
}

# The MIM C0 from out to n2 names a model and is a device; Cx0 of 5 fF is a
# bare value and counts although it is not named Cw; Cw1 of 40 fF is on n1a,
# which is not n1.
test wiring_what_counts {
    set result [wiring_tests::case what_counts]
    wiring_tests::expect_status $result 0
    wiring_tests::expect_row $result n1 10 50 pass
    wiring_tests::expect_row $result n2 15 30 pass
    wiring_tests::expect_row $result out 10 100 pass
    set usage [string trim [dict get [wiring_tests::check] stderr]]
    assert {[string match "usage: *bare value*names a model is a device*" $usage]} "usage says '$usage'"
}

test wiring_missing_netlist {
    wiring_tests::expect_refused [wiring_tests::case absent] "tests/cases/wiring/absent.spice: no such file"
}

test wiring_netlist_is_a_folder {
    wiring_tests::expect_refused [wiring_tests::check tests/cases/wiring $wiring_tests::case_kit] \
        "tests/cases/wiring: not a readable file"
}

test wiring_garbled_capacitor_line {
    wiring_tests::expect_refused [wiring_tests::case garbled] \
        "tests/cases/wiring/garbled.spice:11: capacitor line does not parse: \"Cw4 n2 8.1e-15\""
}

# a unit suffix would be read as farads by no one here, so it is refused
test wiring_value_with_unit_suffix {
    wiring_tests::expect_refused [wiring_tests::case unit_suffix] \
        "tests/cases/wiring/unit_suffix.spice:11: capacitor line does not parse: \"Cw4 n2 vss 8.1f\""
}

test wiring_zero_value {
    wiring_tests::expect_refused [wiring_tests::case zero_value] \
        "tests/cases/wiring/zero_value.spice:11: capacitor Cw4 value 0 is not a positive finite number"
}

test wiring_negative_value {
    wiring_tests::expect_refused [wiring_tests::case negative_value] \
        "tests/cases/wiring/negative_value.spice:11: capacitor Cw4 value -2.17302e-15 is not a positive finite number"
}

# n3 renamed n3b
test wiring_node_absent {
    wiring_tests::expect_refused [wiring_tests::case absent_node] \
        "tests/cases/wiring/absent_node.spice: no node n3, which the sky130 allowance lists"
}

test wiring_node_on_no_capacitor {
    wiring_tests::expect_refused [wiring_tests::case no_wiring_on_n4] \
        "tests/cases/wiring/no_wiring_on_n4.spice:4: node n4 is on no wiring capacitor*"
}

test wiring_no_subcircuit {
    wiring_tests::expect_refused [wiring_tests::case no_subckt] \
        "tests/cases/wiring/no_subckt.spice:2: element before any .subckt line*"
    set empty [file join $wiring_tests::folder empty.spice]
    write_text $empty "* nothing extracted\n"
    wiring_tests::expect_refused [wiring_tests::check $empty $wiring_tests::case_kit] "$empty: no .subckt line*"
}

test wiring_cut_short {
    wiring_tests::expect_refused [wiring_tests::case cut_short] \
        "tests/cases/wiring/cut_short.spice: no .ends line, the file is cut short"
}

test wiring_resistance_on_wired_node {
    wiring_tests::expect_refused [wiring_tests::case resistance] \
        "tests/cases/wiring/resistance.spice:12: resistor R0 on n2; *"
}

test wiring_unknown_kit {
    wiring_tests::expect_refused [wiring_tests::case within nokit] "no kit file for 'nokit' *"
}

test wiring_odd_arguments {
    wiring_tests::expect_refused [wiring_tests::check] "usage: *"
    wiring_tests::expect_refused [wiring_tests::check tests/cases/wiring/within.spice] "usage: *"
    wiring_tests::expect_refused [wiring_tests::check tests/cases/wiring/within.spice sky130 sizer/boosted_opamp.topology extra] "usage: *"
}

# Cw1 of 100 fF runs from n1 to out, the two nets of CC1, and Cw3 of 60 fF
# from n3 to out, those of CC2: each lies in parallel with its Cc and counts
# against no allowance, so n1 keeps 40 fF, n3 45 fF and out 30 fF, and the
# two are printed apart. Cw4 of 20 fF from n1 to n3 joins no capacitor of
# the table and counts for both.
test wiring_coupling_across_a_capacitor_counts_apart {
    set result [wiring_tests::case across_cc]
    wiring_tests::expect_status $result 0
    wiring_tests::expect_row $result n1 40 50 pass
    wiring_tests::expect_row $result n3 45 50 pass
    wiring_tests::expect_row $result out 30 100 pass
    set text [dict get $result stdout]
    assert {[regexp {across CC1 \(n1, out\): 100\.000 fF} $text]} "no CC1 line in\n$text"
    assert {[regexp {across CC2 \(n3, out\): 60\.000 fF} $text]} "no CC2 line in\n$text"
}

# The same netlist against a table whose CC1 joins n1 to vss instead: the
# 100 fF from n1 to out is then wiring and the 20 fF from n1 to vss lies
# across CC1, so n1 reads 100 + 20 (to n3) = 120 fF and out 100 + 30 = 130 fF
# and both fail
test wiring_across_follows_the_table {
    file mkdir build/tests/wiring
    set table [read_text sizer/boosted_opamp.topology]
    set moved [regsub -line {^(capacitor CC1\s+compensation\s+n1\s+)out} $table {\1vss}]
    set moved [regsub -line {^(cell\s+cap_unit\s+top=n1\s+bottom=)out} $moved {\1vss}]
    assert {[llength [regexp -all -inline -line {=vss|n1\s+vss} $moved]] >= 2} "the CC1 and cap_unit lines were not found in the table"
    set path build/tests/wiring/cc1_to_vss.topology
    set channel [open $path w]
    puts -nonewline $channel $moved
    close $channel
    set result [wiring_tests::check tests/cases/wiring/across_cc.spice $wiring_tests::case_kit $path]
    wiring_tests::expect_status $result 1
    wiring_tests::expect_row $result n1 120 50 FAIL
    wiring_tests::expect_row $result out 130 100 FAIL
}

# Cw0 of 100 fF from n1 to out lies across CC1 and is n1's only capacitor:
# n1 then has no wiring of its own, which never reads as zero
test wiring_node_with_only_coupling_across_a_capacitor {
    wiring_tests::expect_refused [wiring_tests::case across_only] \
        "tests/cases/wiring/across_only.spice:*: node n1 is on no wiring capacitor, and a wired node never reads as zero"
}

# A table whose CC2 joins n1 to out as CC1 does: the 100 fF across them is
# printed once under both names, and node 3 loses nothing to either
test wiring_two_capacitors_on_one_pair {
    file mkdir build/tests/wiring
    set table [read_text sizer/boosted_opamp.topology]
    set moved [regsub -line {^(capacitor CC2\s+compensation\s+)n3(\s)} $table {\1n1\2}]
    assert {$moved ne $table} "the CC2 line was not found in the table"
    set path build/tests/wiring/cc2_on_n1.topology
    set channel [open $path w]
    puts -nonewline $channel $moved
    close $channel
    set result [wiring_tests::check tests/cases/wiring/across_cc.spice $wiring_tests::case_kit $path]
    set text [dict get $result stdout]
    assert {[regexp {across CC1 and CC2 \(n1, out\): 100\.000 fF} $text]} "no joined line in\n$text\n[dict get $result stderr]"
    wiring_tests::expect_row $result n3 105 50 FAIL
}

test wiring_missing_table {
    wiring_tests::expect_refused [wiring_tests::check tests/cases/wiring/within.spice $wiring_tests::case_kit build/tests/wiring/absent.topology] \
        "*absent.topology*"
}

}

# DR24: the op-amp's tile as make layout has just built it, extracted by
# signoff extract (the netlist that signoff's benches run), held to the sky130
# kit file's allowances. The output is over its allowance, a listed miss
# (tests/misses.txt, signoff/pending crubs:layout:wiring_out).
test wiring_extracted_tile_within_allowances {
    set layout build/layout/sky130/boosted_opamp.mag
    assert {[file exists $layout]} "$layout is not built; make layout draws it"
    set netlist build/extracted/boosted_opamp.spice
    file delete $netlist
    set log build/tests/wiring/extract.log
    if {[catch {exec signoff extract signoff/boosted_opamp_sky130.toml boosted_opamp >$log 2>@1} message]} {
        error "signoff extract failed: $message\n[read_text $log]"
    }
    assert {[file exists $netlist]} "signoff extract wrote no $netlist:\n[read_text $log]"
    set result [wiring_tests::check $netlist sky130]
    wiring_tests::expect_status $result 0
}

# The nodes that the benches probe keep their names through extraction, as
# the startup bench and a fault on the layout read them in the top cell
test wiring_extracted_tile_names_the_probed_nodes {
    set netlist build/extracted/boosted_opamp.spice
    assert {[file exists $netlist]} "$netlist is not extracted (wiring_extracted_tile_within_allowances runs signoff extract)"
    set words [dict create]
    foreach line [split [read_text $netlist] \n] {
        if {[string match "X*" $line] || [string match "C*" $line]} {
            foreach word [lrange [split [string tolower $line]] 1 end] { dict set words $word 1 }
        }
    }
    set missing {}
    foreach node {tail n1 n1a n2 n3 n3a n4 g3 g4 g7 g8} {
        if {![dict exists $words $node]} { lappend missing $node }
    }
    assert {[llength $missing] == 0} "$netlist names no net [join $missing {, }]"
}
