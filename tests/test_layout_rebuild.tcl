# every sky130 cell script rebuilds its committed .mag
source tools/mag_compare.tcl

proc makefile_cells {variable} {
    set channel [open Makefile r]
    set text [read $channel]
    close $channel
    if {![regexp -line "^$variable\\s*:=\\s*(.*)$" $text -> cells]} {
        error "Makefile: no $variable line"
    }
    return [regexp -all -inline {\S+} $cells]
}

test layout_every_script_is_built {
    set listed [makefile_cells SKY130_CELLS]
    foreach script [glob layout/sky130/*.tcl] {
        set cell [file rootname [file tail $script]]
        if {$cell eq "draw_lib"} continue
        assert {$cell in $listed} "$script is not in the Makefile's SKY130_CELLS"
    }
}

test layout_sky130_rebuilds_committed {
    set folder build/tests/rebuild/sky130
    file delete -force $folder
    file mkdir $folder
    foreach script [glob layout/sky130/*.tcl] { file copy $script $folder }

    if {[catch {exec make --no-print-directory layout LAYOUT_DIR=$folder 2>@1} message]} {
        error "make layout in $folder failed: $message"
    }
    set differences {}
    foreach cell [makefile_cells SKY130_CELLS] {
        set difference [mag_compare::difference layout/sky130/$cell.mag $folder/$cell.mag]
        if {$difference ne ""} { lappend differences $difference }
    }
    assert {[llength $differences] == 0} "rebuilt layout differs: [join $differences {; }]"
}
