# The drawn tile's wiring at one of the kit's extraction styles, for layout/wiring.py (make wiring)
# Run from the project root after make tile, with WIRING_STYLE set to nominal, hrhc or lrlc.

set style $env(WIRING_STYLE)
set extraction [dict get {nominal ngspice() hrhc ngspice(hrhc) lrlc ngspice(lrlc)} $style]

# An old netlist must not stand in for one that this run failed to write.
file mkdir build/wiring
cd build/wiring
file delete -force tile_$style.spice tile_flat.ext
drc off
snap internal
path search ../layout
load tile
select top cell
expand

# Flattened as signoff extracts a drawn cell. The cells' own labels would join every Q, RWL
# and RBL of the tile by name, so they go, and the tile's ports and the measured cell's
# storage nodes are labelled again where layout/tile.tcl put them.
flatten -nolabels tile_flat
load tile_flat
select clear

proc u {value} {expr {round($value * 200.0)}}
proc mark {name layer x1 y1 x2 y2} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    label $name center $layer
}

set W 5.9
set H 2.6
for {set row 0} {$row < 16} {incr row} {
    set y [expr {$row * $H}]
    mark WWL$row m3 0 [expr {$y - 0.05}] 1.0 [expr {$y + 0.25}]
    mark RWL$row m3 0 [expr {$y - 0.70}] 1.0 [expr {$y - 0.40}]
}
for {set column 0} {$column < 16} {incr column} {
    set x [expr {$column * $W}]
    mark WBL$column m2 [expr {$x + 0.655}] -0.8 [expr {$x + 0.795}] -0.2
    mark WBLB$column m2 [expr {$x + 3.135}] -0.8 [expr {$x + 3.275}] -0.2
    mark RBL$column m1 [expr {$x + 4.895}] -0.8 [expr {$x + 5.035}] -0.2
}
mark VDDA m3 0 0.60 1.0 0.90
mark VSS m3 0 1.25 1.0 1.55

# storage nodes of the cell at row 7, column 7
set x [expr {7 * $W}]
set y [expr {7 * $H}]
mark Q m1 [expr {$x + 1.18}] [expr {$y + 0.70}] [expr {$x + 1.41}] [expr {$y + 0.90}]
mark QB li [expr {$x + 2.11}] [expr {$y + 0.75}] [expr {$x + 2.28}] [expr {$y + 0.95}]

# capacitance only, coupling kept
extract style $extraction
extract do local
extract do capacitance
extract do coupling
extract no resistance
extract all
ext2spice format ngspice
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o tile_$style.spice
quit -noprompt
