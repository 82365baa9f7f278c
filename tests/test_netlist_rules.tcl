# m= on our own subcircuits
source tools/netlist_rules.tcl

set design_netlists [lsort [glob -nocomplain design/*/cells/*.spice design/*/*.spice]]

test netlist_design_files_exist {
    assert {[llength $design_netlists] >= 3} "found only [llength $design_netlists] design netlists"
}

test netlist_design_has_no_own_multiplier {
    set faults [netlist_rules::multiplier_faults $design_netlists]
    assert {[llength $faults] == 0} [join $faults "; "]
}

test netlist_own_multiplier_refused {
    set faults [netlist_rules::multiplier_faults tests/cases/netlist/own_multiplier.spice]
    assert {[llength $faults] == 1} "expected one fault, got: $faults"
    assert {[string match "*own_multiplier.spice:6: xleft*unit*" $faults]} "fault names the wrong line: $faults"
}

test netlist_spaced_multiplier_on_continuation_refused {
    set faults [netlist_rules::multiplier_faults tests/cases/netlist/spaced_multiplier.spice]
    assert {[llength $faults] == 1} "expected one fault, got: $faults"
    assert {[string match "*spaced_multiplier.spice:5:*" $faults]} "fault names the wrong line: $faults"
}

test netlist_repeated_instances_pass {
    set faults [netlist_rules::multiplier_faults tests/cases/netlist/repeated_instances.spice]
    assert {[llength $faults] == 0} "unexpected faults: $faults"
}

test netlist_missing_file_fails {
    expect_error "tests/cases/netlist/absent.spice: file not found*" {
        netlist_rules::multiplier_faults tests/cases/netlist/absent.spice
    }
}

test netlist_unclosed_subcircuit_fails {
    expect_error "*unclosed.spice: .subckt unit is never closed*" {
        netlist_rules::multiplier_faults tests/cases/netlist/unclosed.spice
    }
}

test netlist_leading_continuation_fails {
    expect_error "*leading_continuation.spice:1: continuation line*" {
        netlist_rules::multiplier_faults tests/cases/netlist/leading_continuation.spice
    }
}
