# Look-up by current, the gm knee in VDS, and the knee against direct ngspice sweeps
source sizer/errors.tcl
source sizer/kit.tcl
source sizer/table.tcl
source sizer/lookup.tcl
source tests/helpers.tcl

namespace eval knee_tests {
    variable case tests/cases/tables/sky130
    variable full build/tables/sky130
    variable folder build/tests/knee
}

proc knee_tests::lookup {tables args} {
    return [run_crubs sizer lookup [list --kit sky130 --device nmos --width 5 --corner tt \
        --length 1 --vds 1 --vsb 0 --tables $tables {*}$args]]
}

# A full table of build/tables/sky130, or an error that says how to get it
proc knee_tests::full_table {name} {
    variable full
    set path [file join $full $name]
    if {![file exists $path]} {
        error "$path is missing: this test needs the full sky130 tables (make tables)"
    }
    return $path
}

# ngspice sweep of VDS from 10 mV to 1 V at one VGS, body at 0.5 V behind the
# source: dict of the knee and gm at 1 V
proc knee_tests::ngspice_knee {device vgs} {
    variable folder
    if {[auto_execok ngspice] eq ""} { error "ngspice is not on the path" }
    set run [file join $folder $device]
    file delete -force $run
    file mkdir $run
    write_text $run/.spiceinit "set num_threads=1\n"

    # magnitudes in the table, signed voltages in the deck
    set sign [expr {$device eq "nmos" ? 1 : -1}]
    set model [expr {$device eq "nmos" ? "sky130_fd_pr__nfet_g5v0d10v5" : "sky130_fd_pr__pfet_g5v0d10v5"}]
    set map [list {{library}} $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice \
        {{model}} $model {{vg}} [expr {$sign * $vgs}] {{vb}} [expr {-$sign * 0.5}] \
        {{vd_start}} [expr {$sign * 0.01}] {{vd_stop}} [expr {$sign * 1.0}] {{vd_step}} [expr {$sign * 0.005}]]
    write_text $run/deck.spice [string map $map [read_text tests/cases/lookup/sky130_knee.spice]]
    set ::env(OMP_NUM_THREADS) 1
    if {[catch {exec sh -c "cd $run && ngspice -b deck.spice" > $run/ngspice.log 2>@1} message]} {
        error "ngspice failed on $run/deck.spice ($message), see $run/ngspice.log"
    }

    # wrdata: sweep, v(d), gm
    set vds_values {}
    set gm_values {}
    foreach line [lrange [split [string trim [read_text $run/gm.txt]] \n] 1 end] {
        lassign $line - drain gm
        lappend vds_values [expr {abs($drain)}]
        lappend gm_values [expr {abs($gm)}]
    }
    if {[llength $vds_values] != 199 || abs([lindex $vds_values end] - 1.0) > 1e-6} {
        error "$run/gm.txt: expected 199 points ending at 1 V, found [llength $vds_values]"
    }

    # down from 1 V to the first point 10 % below gm there
    set top [lindex $gm_values end]
    set target [expr {0.9 * $top}]
    for {set k [expr {[llength $gm_values] - 2}]} {$k >= 0} {incr k -1} {
        set gm [lindex $gm_values $k]
        if {$gm <= $target} {
            set vds [lindex $vds_values $k]
            set above_vds [lindex $vds_values $k+1]
            set above_gm [lindex $gm_values $k+1]
            set knee [expr {$vds + ($target - $gm) * ($above_vds - $vds) / ($above_gm - $gm)}]
            return [dict create knee $knee gm $top]
        }
    }
    error "$run/gm.txt: gm never falls 10 % below its value at 1 V"
}

namespace eval knee_tests {

test lookup_by_current_round_trip {
    set at_gmid [printed_figures [dict get [knee_tests::lookup $knee_tests::case --gmid 10] stdout]]
    set id [expr {[lindex [dict get $at_gmid id] 0] * 1e-6}]
    set result [knee_tests::lookup $knee_tests::case --id $id]
    assert {[dict get $result status] == 0} "exit [dict get $result status]: [dict get $result stderr]"
    set at_id [printed_figures [dict get $result stdout]]
    set gm_id [lindex [dict get $at_id gm_id] 0]
    assert {[relative_error $gm_id 10] <= 0.002} "gm/ID $gm_id S/A at ID = $id A, expected 10 within 0.2 %"
    set vgs [lindex [dict get $at_id vgs] 0]
    set want [lindex [dict get $at_gmid vgs] 0]
    assert {abs($vgs - $want) <= 0.001} "VGS $vgs V at ID = $id A, expected $want V within 1 mV"
}

test lookup_by_current_refusals {
    set path $knee_tests::case/nmos_w5_tt.tbl
    set point "L = 1 um, VDS = 1 V, VSB = 0 V (corner tt, 27 C)"
    expect_refusal [knee_tests::lookup $knee_tests::case --id 1e-3] 2 \
        "$path: ID = 1e-3 A is above the largest current of the curve, 0.0001493 A, at $point"
    expect_refusal [knee_tests::lookup $knee_tests::case --id 4e-12] 2 \
        "$path: ID = 4e-12 A is at or below the leakage floor, 5e-12 A, at $point"
    expect_refusal [knee_tests::lookup $knee_tests::case --id 1e-5 --gmid 10] 2 \
        "lookup: give exactly one of --gmid, --vgs and --id"
}

# the case's VDS grid starts at 0.5 V, where gm has not yet fallen 10 %
test knee_refused_on_the_case_table {
    set path $knee_tests::case/nmos_w5_tt.tbl
    set status [catch {crubs::lookup::knee $path 0.8 1 0} message options]
    assert {$status == 1} "the knee was not refused, got $message"
    set code [dict get $options -errorcode]
    assert {[lindex $code 0] eq "CRUBS" && [dict get $crubs::exit_status [lindex $code 1]] == 2} \
        "error code '$code' does not exit 2"
    set want "$path: gm does not fall 10 % below its value at VDS = 1 V above the table's lowest VDS, 0.5 V, at VGS = 0.8 V, L = 1 um, VSB = 0 V (corner tt, 27 C)"
    assert {$message eq $want} "got '$message'"
}

# the knee of the full table at the VGS of gm/ID 10 against a 5 mV ngspice sweep
test knee_sky130_against_ngspice {
    set report {}
    set failures {}
    foreach device {nmos pmos} {
        set path [knee_tests::full_table ${device}_w5_tt.tbl]
        set point [crubs::lookup::point $path gmid 10 1 1 0.5]
        set table [crubs::lookup::knee_at_current $path [dict get $point id] 1 0.5]
        set vgs [dict get $table vgs]
        if {abs($vgs - [dict get $point vgs]) > 0.001} {
            lappend failures "$device: VGS $vgs V by current against [dict get $point vgs] V by gm/ID"
        }
        set direct [knee_tests::ngspice_knee $device $vgs]
        set difference [expr {[dict get $table knee] - [dict get $direct knee]}]
        lappend report [format "%s VGS %.4f V knee table %.4f V ngspice %.4f V difference %+.1f mV" \
            $device $vgs [dict get $table knee] [dict get $direct knee] [expr {1e3 * $difference}]]
        if {abs($difference) > 0.020} { lappend failures [lindex $report end] }
    }
    write_text build/tests/knee_against_ngspice.txt \
        "# written by tests/test_knee.tcl: sky130 tt, one finger w 5 l 1, VSB 0.5 V, at the VGS of gm/ID 10 at VDS 1 V\n[join $report \n]\n"
    assert {[llength $failures] == 0} [join $failures "; "]
}

test lookup_refuses_gmid_20_at_ss_hot_low {
    set path [knee_tests::full_table nmos_w5_ss_hot_low.tbl]
    set result [run_crubs sizer lookup [list --kit sky130 --device nmos --width 5 --corner ss_hot_low \
        --length 1 --vds 1 --vsb 0.5 --gmid 20 --tables [file dirname $path]]]
    assert {[dict get $result status] == 2} "exit [dict get $result status]: [dict get $result stderr]"
    assert {[string match "$path: gm/ID = 20 S/A *(corner ss_hot_low, 125 C)*" [dict get $result stderr]]} \
        [string trim [dict get $result stderr]]
}

}
