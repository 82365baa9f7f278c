# characterise against its committed cases, and its tables against direct ngspice runs
source sizer/errors.tcl
source sizer/kit.tcl
source sizer/table.tcl
source sizer/lookup.tcl
source tests/helpers.tcl

namespace eval characterise_tests {
    variable folder build/tests/characterise
}

# Runs the command recorded in a committed table into build/ and returns the new table
proc characterise_tests::rerun {kit} {
    variable folder
    set case tests/cases/tables/$kit/nmos_w5_tt.tbl
    set command [dict get [crubs::table::load $case] command]
    set arguments [lrange $command 1 end]
    foreach option {--out --runs} {
        set at [lsearch -exact $arguments $option]
        if {$at >= 0} { set arguments [lreplace $arguments $at [expr {$at + 1}]] }
    }
    lappend arguments --out $folder/$kit/tables --runs $folder/$kit/runs
    set result [run_crubs sizer characterise $arguments]
    if {[dict get $result status] != 0} {
        error "characterise [join $arguments] exited [dict get $result status]: [dict get $result stderr]"
    }
    return $folder/$kit/tables/nmos_w5_tt.tbl
}

# ngspice on a test deck with its placeholders filled: the printed name = value pairs
proc characterise_tests::direct_run {kit values} {
    variable folder
    if {[auto_execok ngspice] eq ""} { error "ngspice is not on the path" }
    set run [file join $folder $kit direct]
    file delete -force $run
    file mkdir $run
    set root $::env(PDK_ROOT)
    switch $kit {
        sky130 {
            set library $root/sky130A/libs.tech/combined/sky130.lib.spice
            write_text $run/.spiceinit "set num_threads=1\n"
        }
        sg13g2 {
            set library $root/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib
            set osdi $root/ihp-sg13g2/libs.tech/ngspice/osdi
            write_text $run/.spiceinit "set num_threads=1\nosdi $osdi/psp103.osdi\n"
        }
    }
    set map [list {{library}} $library]
    dict for {name value} $values {
        lappend map "{$name}" $value "{-$name}" [expr {-$value}]
    }
    write_text $run/deck.spice [string map $map [read_text tests/cases/lookup/${kit}_nmos_op.spice]]
    set ::env(OMP_NUM_THREADS) 1
    if {[catch {exec sh -c "cd $run && ngspice -b deck.spice" > $run/ngspice.log 2>@1} message]} {
        error "ngspice failed on $run/deck.spice ($message), see $run/ngspice.log"
    }
    set printed {}
    foreach line [split [read_text $run/ngspice.log] \n] {
        if {[regexp {^(\w+)\s*=\s*(\S+)$} $line -> name value] && [string is double -strict $value]} {
            dict set printed $name $value
        }
    }
    foreach name {id gm cgg cdd cgd} {
        if {![dict exists $printed $name]} { error "$run/ngspice.log: no $name printed" }
    }
    return $printed
}

namespace eval characterise_tests {

# the committed cases are what the tool writes today
foreach kit {sky130 sg13g2} {
    test characterise_${kit}_reproduces_its_case [list apply {{kit} {
        set case tests/cases/tables/$kit/nmos_w5_tt.tbl
        set fresh [characterise_tests::rerun $kit]
        set old [lrange [split [string trim [read_text $case]] \n] 2 end]
        set new [lrange [split [string trim [read_text $fresh]] \n] 2 end]
        assert {[llength $old] == [llength $new]} "[llength $new] rows against [llength $old]"
        set summary [read_text build/tests/characterise/$kit/runs/summary.txt]
        assert {[regexp -line {^scripts\s+1$} $summary]} "the run summary does not count one script: $summary"
        set raw [glob -nocomplain build/tests/characterise/$kit/runs/*/v*_p*_l*.txt]
        assert {[llength $raw] == 0} "[llength $raw] raw sweeps are left after their table was written, such as [lindex $raw 0]"
        set number 2
        foreach a $old b $new {
            incr number
            foreach x $a y $b {
                if {abs($x - $y) > 1e-5 * abs($x) + 1e-21} {
                    error "$fresh:$number differs from $case: '$b' against '$a'"
                }
            }
        }
    } ::characterise_tests} $kit]
}

# a look-up against ngspice at the VGS it gives, on a VSB node and halfway
# between two: current and gm within 2 %, and the three capacitance columns
# against two ac runs within 3 %
foreach kit {sky130 sg13g2} {
    test characterise_${kit}_lookup_matches_ngspice [list apply {{kit} {
        set path tests/cases/tables/$kit/nmos_w5_tt.tbl
        crubs::table::load $path
        set report {}
        set failures {}
        foreach vsb {0 0.25} {
            set point [crubs::lookup::point $path gmid 10 1 0.875 $vsb]
            set direct [characterise_tests::direct_run $kit [dict create vgs [dict get $point vgs] \
                vds 0.875 vsb $vsb width 5 length 1]]
            foreach {name tolerance} {id 0.02 gm 0.02 cgg 0.03 cdd 0.03 cgd 0.03} {
                set error [relative_error [dict get $point $name] [dict get $direct $name]]
                lappend report [format "%-6s VSB %.2f V %-4s table %.5g ngspice %.5g error %.2f %%" \
                    $kit $vsb $name [dict get $point $name] [dict get $direct $name] [expr {100 * $error}]]
                if {$error > $tolerance} { lappend failures [lindex $report end] }
            }
        }
        write_text build/tests/lookup_against_ngspice_$kit.txt \
            "# written by tests/test_characterise.tcl: look-up at gm/ID 10, L 1 um, VDS 0.875 V against ngspice at the VGS it gives\n[join $report \n]\n"
        assert {[llength $failures] == 0} [join $failures "; "]
    } ::characterise_tests} $kit]
}

# gm and gds of the table against differences of its own current
foreach kit {sky130 sg13g2} {
    test characterise_${kit}_derivatives_match_current [list apply {{kit} {
        set path tests/cases/tables/$kit/nmos_w5_tt.tbl
        set header [crubs::table::load $path]
        set vgs_values [dict get $header grid vgs]
        set g [lsearch -exact -real [lmap v $vgs_values { format %.3f $v }] 1.2]
        set at_075 [crubs::table::curve $path 0 0 1 id]
        set at_100 [crubs::table::curve $path 0 0 2 id]
        set at_125 [crubs::table::curve $path 0 0 3 id]
        set gm [lindex [crubs::table::curve $path 0 0 2 gm] $g]
        set slope [expr {([lindex $at_100 $g+1] - [lindex $at_100 $g-1]) / 0.05}]
        assert {[relative_error $gm $slope] < 0.02} "$kit gm $gm against dID/dVGS $slope"
        set gds [lindex [crubs::table::curve $path 0 0 2 gds] $g]
        set slope [expr {([lindex $at_125 $g] - [lindex $at_075 $g]) / 0.5}]
        assert {[relative_error $gds $slope] < 0.25} "$kit gds $gds against dID/dVDS $slope"
    } ::characterise_tests} $kit]
}

# an error line in a log whose run exited 0 stops the conversion
test characterise_error_in_log_stops_the_table {
    set source build/tests/characterise/sg13g2/runs/nmos_w5_tt
    if {![file exists $source/done]} { characterise_tests::rerun sg13g2 }
    set run build/tests/characterise/error_in_log
    file delete -force $run
    file mkdir $run
    file copy $source $run/nmos_w5_tt
    set log $run/nmos_w5_tt/ngspice.log
    write_text $log "[read_text $log]Error: no such vector ids\n"
    set status 0
    try {
        exec [info nameofexecutable] sizer/convert_run.tcl $run/nmos_w5_tt 2>@1
    } trap CHILDSTATUS {message options} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    assert {$status == 4} "convert_run exited $status"
    assert {[string match "convert: $log: ngspice reported 'Error: no such vector ids'*" $message]} $message
}

# option refusals, all before any ngspice run
test characterise_refuses_bad_options {
    foreach {arguments message} {
        {--kit sg13g2 --jobs 0} "characterise: --jobs must be a whole number from 1 to 64, got '0'"
        {--kit sg13g2 --device nmos --lengths 0.44} "characterise: length 0.44 um is outside 0.45 to 10 um for nmos"
        {--kit sg13g2 --device pmos --lengths 10.01} "characterise: length 10.01 um is outside 0.4 to 10 um for pmos"
        {--kit sg13g2 --device nmos --width 0.29} "characterise: --width 0.29 is outside 0.3 to 10 um for nmos"
        {--kit sg13g2 --vds 0:1:0.5} "characterise: the vds sweep must start above 0 V"
        {--kit sg13g2 --vsb 0,3.65} "characterise: vsb value 3.65 V is above the kit's supply_max 3.6 V"
        {--kit sg13g2 --vgs 0:x:0.1} "characterise: --vgs '0:x:0.1': 'x' is not a non-negative number"
        {--kit sg13g2 --corner hot} "kit sg13g2 has no corner 'hot' (corners: tt, ss_hot_low, ss_cold_low, ff_cold_high, ff_hot_high, sf_cold_low, fs_cold_low)"
        {--kit sg13g2 --device mos} "kit sg13g2 has no device 'mos' (devices: nmos, pmos)"
        {--kit sg13g2 --seed 3} "characterise: unknown option --seed (known: --kit, --corner, --device, --width, --lengths, --vgs, --vds, --vsb, --jobs, --out, --runs)"
        {} "characterise: --kit is required"
    } {
        expect_refusal [run_crubs sizer characterise $arguments] 2 $message
    }

    # the run folder is emptied, so a folder of other files is refused
    expect_refusal [run_crubs sizer characterise {--kit sg13g2 --runs tests/cases}] 2 \
        "characterise: run folder [file normalize tests/cases] holds files that characterise did not write"
}

# ngspice can report an error and still exit 0: the run must fail, not write a table
test characterise_ngspice_error_fails_the_run {
    set runs build/tests/characterise/wrong_model
    set result [run_crubs sizer characterise [list --kit tests/cases/kits/wrong_model.tcl \
        --out $runs/tables --runs $runs/runs]]
    assert {[dict get $result status] == 4} "exit [dict get $result status]: [dict get $result stderr]"
    assert {[string match "*\ninternal error: characterise: 1 of 1 scripts failed (nmos_w5_tt)*" \
        [dict get $result stderr]]} [dict get $result stderr]
    assert {[string match "*Error: unknown subckt*" [read_text $runs/runs/nmos_w5_tt/ngspice.log]]} \
        "the ngspice log does not name the unknown model"
    assert {![file exists $runs/tables/nmos_w5_tt.tbl]} "a table was written"
}

}
