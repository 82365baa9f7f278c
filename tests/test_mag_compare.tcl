# comparison of rebuilt .mag files with the committed ones
source tools/mag_compare.tcl

set mag_cases tests/cases/mag

test mag_resaved_timestamp_is_equal {
    set difference [mag_compare::difference $mag_cases/base.mag $mag_cases/base_resaved.mag]
    assert {$difference eq ""} $difference
}

test mag_moved_edge_differs_both_orders {
    set forward [mag_compare::difference $mag_cases/base.mag $mag_cases/moved_edge.mag]
    set backward [mag_compare::difference $mag_cases/moved_edge.mag $mag_cases/base.mag]
    assert {[string match "*content line 5: 'rect 0 0 100 100' against 'rect 0 0 100 102'" $forward]} "forward: $forward"
    assert {[string match "*content line 5: 'rect 0 0 100 102' against 'rect 0 0 100 100'" $backward]} "backward: $backward"
}

test mag_cut_off_file_fails {
    expect_error "*cut_off.mag: no '<< end >>' line*" {
        mag_compare::difference $mag_cases/base.mag $mag_cases/cut_off.mag
    }
}

test mag_wrong_header_fails {
    expect_error "*wrong_header.mag:1: not a Magic layout*" {
        mag_compare::difference $mag_cases/wrong_header.mag $mag_cases/base.mag
    }
}

test mag_missing_file_fails {
    expect_error "*absent.mag: file not found*" {
        mag_compare::difference $mag_cases/base.mag $mag_cases/absent.mag
    }
}
