# Drawn by script: writes cap_unit.mag, one MIM unit of Cc (run by make layout)
# cgb_n.tcl and cgb_p.tcl set mim_cell and source this script, so the three
# capacitor cells share one frame at their own sides.
source [file join [file dirname [info script]] draw_lib.tcl]
if {![info exists mim_cell]} { set mim_cell cap_unit }
start_cell $mim_cell

set devices [cell_devices $mim_cell]
set capacitor [lindex [dict keys $devices] 0]
set side [size_of $devices $capacitor side]
set model [size_of $devices $capacitor model]

# The generator draws the bottom plate on metal3 from its origin, the top
# plate on metal4 over the MIM, and a via3 column that brings the bottom
# plate up to a metal4 strip on its right, which ends side + 1.84 to the
# right and side + 0.34 above the origin.
set origin_y 1.4
set width [expr {$side + 2.0}]
set height [expr {$origin_y + $side + 0.84}]

box 0um ${origin_y}um 0um ${origin_y}um
magic::gencell sky130::$model mim w $side l $side nx 1 ny 1
flatten -doinplace mim
select clear

# bottom plate to every edge
R metal3 0 0 $width $height

# top plate down to an edge bar
set bar_top 1.0
R metal4 0 0 $width $bar_top
R metal4 0.4 0.5 [expr {$side - 0.4}] [expr {$origin_y + 0.4}]

# both ports at the right end of the bar edge, where the tile reaches them
port_label top metal4 [expr {$width - 1.5}] [expr {$bar_top / 2}] 1
port_label bottom metal3 [expr {$width - 0.5}] [expr {$bar_top / 2}] 2

finish_cell $mim_cell
quit -noprompt
