# Drawn by script: writes cap_unit.mag, one MIM unit of Cc (run by make layout)
source [file join [file dirname [info script]] draw_lib.tcl]
start_cell cap_unit

box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 c0 w 21 l 21 nx 1 ny 1
flatten -doinplace c0
select clear

# port labels on metal4
box 10.5um 10.5um 10.7um 10.7um
label top c metal4
port make 1
box 22.45um 10.5um 22.75um 10.7um
label bot c metal4
port make 2

finish_cell cap_unit
quit -noprompt
