# Every planted fault applies to a copy, and each build that a [[fault]]
# entry gives it succeeds there, so that a fault run can't end in a patch or
# build error that reads as a miss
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

# The builds of the [[fault]] entries that name each patch, from both
# sign-off configurations: dict of patch and its builds. A patch that no
# entry names (a single fault that no row sees, signoff/pending) is built as
# the sky130 entries are.
proc fault_patch_tests::builds {} {
    set builds [dict create]
    foreach config [glob signoff/boosted_opamp_*.toml] {
        set patch ""
        foreach line [split [read_text $config] \n] {
            if {[string trim $line] eq {[[fault]]}} { set patch "" }
            if {[regexp {^patch\s*=\s*"([^"]+)"} $line -> path]} { set patch $path }
            if {[regexp {^build\s*=\s*"([^"]+)"} $line -> build] && $patch ne ""} {
                if {![dict exists $builds $patch] || $build ni [dict get $builds $patch]} {
                    dict lappend builds $patch $build
                }
            }
        }
    }
    return $builds
}

namespace eval fault_patch_tests {

test fault_patches_apply_and_build {
    set patches [lsort [glob -nocomplain tests/faults/*.patch]]
    assert {[llength $patches] > 0} "tests/faults holds no patch"
    set builds [fault_patch_tests::builds]
    foreach patch [dict keys $builds] {
        assert {$patch in $patches} "a \[\[fault\]\] entry names $patch, which is not in tests/faults"
    }
    set problems {}
    foreach patch $patches {
        if {![string match "deliberate test bug*" [lindex [split [read_text $patch] \n] 0]]} {
            lappend problems "$patch does not begin by saying it is a deliberate test bug"
        }
        set commands [expr {[dict exists $builds $patch] ? [dict get $builds $patch] : {{make schematic tile SIZED_KITS=sky130}}}]
        foreach command $commands {
            lassign [fault_patch_tests::apply $patch] status output copy
            if {$status != 0} {
                lappend problems "$patch does not apply: $output"
                break
            }
            # the entries' make tile, on the leaf cells that make layout built
            set built [file join $copy build layout sky130]
            file mkdir $built
            foreach leaf [glob build/layout/sky130/*.mag] {
                if {[file tail $leaf] ne "boosted_opamp.mag"} { file copy $leaf $built }
            }
            if {[catch {exec bash -c "cd [file normalize $copy] && $command" 2>@1} output]} {
                lappend problems "$patch: '$command' failed: $output"
                continue
            }
            foreach {word path} {tile build/layout/sky130/boosted_opamp.mag
                                 SIZED_KITS=sky130 build/schematic/sky130/boosted_opamp.spice
                                 SIZED_KITS=sg13g2 build/schematic/sg13g2/boosted_opamp.spice} {
                if {$word in $command && ![file exists [file join $copy $path]]} {
                    lappend problems "$patch: '$command' wrote no $path"
                }
            }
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
