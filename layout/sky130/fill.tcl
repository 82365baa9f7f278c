# Kit fill (wafflefill, as generate_fill.py runs it) for a finished sky130 tile

# top cell, changed in place, and the folder of its fill cell
set top boosted_opamp
if {[info exists env(FILL_TOP)]} { set top $env(FILL_TOP) }
set folder fill
if {[info exists env(FILL_FOLDER)]} { set folder $env(FILL_FOLDER) }
set fill ${top}_fill

# The fill layers kept, of the eight that wafflefill draws. Metal3 and
# metal4 fill are left out by default: the kit's density deck bounds each
# metal's cover from above at 60 %, and with the MIM plates on those two
# layers a filled tile's metal3 comes to that bound.
set all_layers {fomfill polyfill lifill m1fill m2fill m3fill m4fill m5fill}
set layers {fomfill polyfill lifill m1fill m2fill m5fill}
if {[info exists env(FILL_LAYERS)]} { set layers $env(FILL_LAYERS) }

proc fill_error {message} {
    puts "layout error: fill: $message"
    quit -noprompt
}

if {[llength $layers] == 0} { fill_error "FILL_LAYERS names no layer" }
foreach layer $layers {
    if {$layer ni $all_layers} { fill_error "$layer is not one of the fill layers $all_layers" }
}

# the generator's settings: locked types flatten too, and a 700 um step
drc off
tech unlock *
snap internal
crashbackups stop
box values 0 0 0 0
box size 700um 700um
set step [lindex [box values] 2]

if {![file exists $top.mag]} { fill_error "$top.mag is not in [pwd]" }
load $top -dereference
if {[cellname list exists $top] == 0} { fill_error "Magic did not read $top.mag" }
# the fill cell takes the top cell's fixed stamp, so a rebuild is byte-equal
set timestamp [cellname timestamp $top]

# no fill from an earlier run
select top cell
foreach child [cellname list children $top] {
    if {$child eq $fill} { fill_error "$top already uses $fill; draw the tile again first" }
}
expand
lassign [box values] xmin ymin xmax ymax
set columns [expr {int(ceil(double($xmax - $xmin) / $step))}]
set rows [expr {int(ceil(double($ymax - $ymin) / $step))}]

# The tile keeps fill off an area by painting fillblock (li and metal fill)
# and obsactive (diffusion and poly fill) over it in the top cell; both are
# locked types, so it needs "tech unlock" before the paint.
#
# Each tile is flattened with a 1.6 um margin, and its comment layer, which
# the leaf cells use for finger marks, is replaced by the step box, the
# topbox of wafflefill(tiled). The kit's script clips a tile at the layout's
# width, not at its right edge, which loses fill when the origin is not at
# the lower left; here a tile is clipped at the edges.
set pieces {}
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        set piece ${top}_fill_pattern_${column}_$row
        set x0 [expr {$xmin + $column * $step}]
        set y0 [expr {$ymin + $row * $step}]
        set x1 [expr {min($x0 + $step, $xmax)}]
        set y1 [expr {min($y0 + $step, $ymax)}]
        load $top
        box values $x0 $y0 $x1 $y1
        box grow c 1.6um
        flatten -dobox -nolabels $piece
        load $piece
        property GDS_FILE ""
        select top cell
        erase comment
        box values $x0 $y0 $x1 $y1
        paint comment
        cif ostyle wafflefill(tiled)
        gds write $piece.gds
        load $top
        cellname delete $piece
        lappend pieces $piece
    }
}

# Fill comes back from GDS as the tech's fill types (fomfill, polyfill,
# lifill, m1fill to m5fill). Magic's rules check them, but its extraction
# gives them no capacitance while they still shield wires from the
# substrate, so fill lowers the extracted wiring instead of adding coupling.
gds readonly false
gds rescale false
foreach piece $pieces {
    gds read $piece.gds
    file delete $piece.gds
}
load ${fill}_pieces
foreach piece $pieces {
    box values 0 0 0 0
    getcell $piece child 0 0
}
flatten -nolabels $fill
load $fill
cellname delete ${fill}_pieces
foreach piece $pieces { cellname delete $piece }
select top cell
foreach layer $all_layers {
    if {$layer ni $layers} { erase $layer }
}

# Magic's save renames a cell to the path that it is given, so the fill cell
# is saved from inside its folder, and the use line in the top cell carries
# no path; a reader of the top cell finds the fill through its search path
file mkdir $folder
cellname timestamp $fill $timestamp
set here [pwd]
cd $folder
save $fill
cd $here

# The marks go once the fill is drawn. Written to GDS they become the
# obstruction layers, which Magic's extraction takes as shields with no
# capacitance, and obsactive read back over a device breaks it in LVS.
load $top
select top cell
erase fillblock
erase obsactive
box values 0 0 0 0
getcell $fill child 0 0
select clear

# A save after getcell stamps the cell with the clock, whatever cellname
# timestamp set, so the fixed stamp goes on between two saves
save $top
cellname timestamp $top $timestamp
save $top
puts "fill: $fill.mag in $folder, placed in $top"
quit -noprompt
