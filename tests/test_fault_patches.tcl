# Every planted fault applies to a copy and its build writes the schematic
# and the tile, so that a fault run can't end in a patch error that reads as
# a miss
source tests/helpers.tcl

namespace eval fault_patch_tests {
    variable folder build/tests/fault_patches
}

# The patch applied to a copy of what make schematic reads: {status output}
proc fault_patch_tests::apply {patch} {
    variable folder
    set copy [file join $folder [file rootname [file tail $patch]]]
    file delete -force $copy
    file mkdir $copy
    foreach part {Makefile sizer design layout tools} { file copy $part $copy }
    set status 0
    if {[catch {exec patch -p1 -d $copy -i [file normalize $patch] 2>@1} output options]} {
        set status 1
    }
    return [list $status $output $copy]
}

namespace eval fault_patch_tests {

test fault_patches_apply_and_build {
    set patches [lsort [glob -nocomplain tests/faults/*.patch]]
    assert {[llength $patches] > 0} "tests/faults holds no patch"
    set problems {}
    foreach patch $patches {
        if {![string match "deliberate test bug*" [lindex [split [read_text $patch] \n] 0]]} {
            lappend problems "$patch does not begin by saying it is a deliberate test bug"
        }
        lassign [fault_patch_tests::apply $patch] status output copy
        if {$status != 0} {
            lappend problems "$patch does not apply: $output"
            continue
        }
        set result [run_crubs [file join $copy sizer] netlist [list --kit sky130 \
            --sizes [file join $copy design sky130 boosted_opamp.sizes] \
            --topology [file join $copy sizer boosted_opamp.topology] \
            --out [file join $copy build boosted_opamp.spice]]]
        if {[dict get $result status] != 0} {
            lappend problems "$patch: the netlist command exited [dict get $result status]: [string trim [dict get $result stderr]]"
        }
        # the fault entries' make tile, on the leaf cells that make layout built
        set built [file join $copy build layout sky130]
        file mkdir $built
        foreach leaf [glob build/layout/sky130/*.mag] {
            if {[file tail $leaf] ne "boosted_opamp.mag"} { file copy $leaf $built }
        }
        if {[catch {exec make -C $copy --no-print-directory tile 2>@1} output]} {
            lappend problems "$patch: make tile failed: $output"
        } elseif {![file exists [file join $built boosted_opamp.mag]]} {
            lappend problems "$patch: make tile wrote no boosted_opamp.mag"
        }
    }
    assert {[llength $problems] == 0} [join $problems \n]
}

test fault_patch_that_does_not_apply_is_seen {
    set patch [file join $fault_patch_tests::folder stale.patch]
    file mkdir $fault_patch_tests::folder
    write_text $patch "deliberate test bug: a hunk whose context is not in the table\n--- a/sizer/boosted_opamp.topology\n+++ b/sizer/boosted_opamp.topology\n@@ -1,2 +1,1 @@\n no such line\n-nor this one\n"
    lassign [fault_patch_tests::apply $patch] status output
    assert {$status != 0} "a stale patch applied: $output"
}

}
