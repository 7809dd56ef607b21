# orolinestore bitcells, the 16 x 16 tile and the usual-port column, drawn from the kit's device generators
# Run from the project root (make tile); everything is written to build/layout.

# Start from an empty folder: load would otherwise add to a cell left by an earlier run.
file delete -force build/layout
file mkdir build/layout
cd build/layout
snap internal

# cell pitch, um
set W 5.9
set H 2.6
# NMOS and PMOS rows, gate x of each device
set yn 0.0
set yp 1.33
array set gate {ax0 0.505 inv1 1.515 inv2 1.975 ax1 2.985 left 4.285 right 4.745}

proc u {value} {expr {round($value * 200.0)}}

proc rect {layer x1 y1 x2 y2} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}

# contacts and vias centred on (x, y)
proc mcon {x y} {
    rect li [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
}
proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
}
proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.165}] [expr {$x + 0.19}] [expr {$y + 0.165}]
}
proc tap {kind x y} {
    set plus [expr {$kind eq "n" ? "nsd" : "psd"}]
    rect $plus [expr {$x - 0.205}] [expr {$y - 0.205}] [expr {$x + 0.205}] [expr {$y + 0.205}]
    rect ${kind}sc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect li [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
}
# A label is placed on a shape of the cell itself, which the level above needs.
proc pin {name layer x1 y1 x2 y2 {port 1}} {
    rect $layer $x1 $y1 $x2 $y2
    label $name center $layer
    if {$port} {port make}
}
# track pins: wordlines and supplies in m3 at the west edge, bitlines at the south edge
proc row_pin {name y} {pin $name m3 0 [expr {$y - 0.15}] 1.0 [expr {$y + 0.15}]}
proc column_pin {name layer x} {pin $name $layer [expr {$x - 0.07}] -0.8 [expr {$x + 0.07}] -0.2}

# One generator cell for each device variant; the gate centre is kept for placing.
# contact: top, bottom or none; vias: mcon on the west (drain), east (source) or gate contact.
proc device {cell type w contact vias} {
    global centre
    load $cell -silent
    set topc [expr {$contact eq "top"}]
    set botc [expr {$contact eq "bottom"}]
    set params [dict merge [sky130::${type}_defaults] [list w $w l 0.15 nf 1 m 1 guard 0 \
        topc $topc botc $botc viadrn [expr {"west" in $vias ? 100 : 0}] \
        viasrc [expr {"east" in $vias ? 100 : 0}] viagate [expr {"gate" in $vias ? 100 : 0}]]]
    sky130::${type}_draw $params
    box values -2000 -2000 2000 2000
    select area [expr {$type eq "sky130_fd_pr__pfet_01v8" ? "pmos" : "nmos"}]
    set g [select bbox]
    select top cell
    set b [select bbox]
    select clear
    set centre($cell) [list [expr {([lindex $g 0] + [lindex $g 2]) / 2 - [lindex $b 0]}] \
                            [expr {([lindex $g 1] + [lindex $g 3]) / 2 - [lindex $b 1]}]]
    save $cell
}

proc place {cell name x y} {
    global centre
    lassign $centre($cell) cx cy
    box values [expr {[u $x] - $cx}] [expr {[u $y] - $cy}] [expr {[u $x] - $cx}] [expr {[u $y] - $cy}]
    select cell [getcell $cell]
    identify $name
    select clear
}

# device variants, sizes as in spice/bitcell.spice
set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8
# write access, wider for the write margin
device cell_ax_east  $nfet 0.55 bottom {east gate}
# latch and read port at minimum width
device cell_pd_top   $nfet 0.42 top {west east}
device cell_pd_bot   $nfet 0.42 bottom {}
device cell_pu_bare  $pfet 0.42 none {west east}
device cell_p_bare   $pfet 0.42 none {}
device cell_rw_bot   $nfet 0.42 bottom {west}
device cell_rs_top   $nfet 0.42 top {east}
device cell_rs_top_g $nfet 0.42 top {west}
device cell_rw_bot_e $nfet 0.42 bottom {east}

# The cell: AX0, the latch and AX1 on one row with the read port at its east end, the
# PMOS above in an nwell band. Both read ports put their RBL contact at x = 4.965 and
# their RWL stack at x = 3.85, so the two cells share every track.
proc bitcell {name usual} {
    global W H yn yp gate
    load ${name}_devices -silent
    set bottom -0.8
    set top [expr {$bottom + $H}]

    # devices
    place cell_ax_east XAX0 $gate(ax0) $yn
    place cell_pd_top  XPD0 $gate(inv1) $yn
    place cell_pd_bot  XPD1 $gate(inv2) $yn
    place cell_pu_bare XPU0 $gate(inv1) $yp
    place cell_p_bare  XPU1 $gate(inv2) $yp
    place cell_ax_east XAX1 $gate(ax1) $yn
    if {$usual} {
        place cell_rs_top_g XRS $gate(left) $yn
        place cell_rw_bot_e XRW $gate(right) $yn
    } else {
        place cell_rw_bot   XRW $gate(left) $yn
        place cell_rs_top   XRS $gate(right) $yn
    }

    # Flattened, so that the shared source and drain contacts merge into one paint shape
    flatten $name
    load $name

    # nwell over the PMOS only, its tap, and a p tap above the read port on the VSS track
    rect nwell 0.6 0.62 3.3 1.85
    tap n 2.85 $yp
    tap p 3.9 1.40
    mcon 3.9 1.40
    via1 3.9 1.40
    via2 3.9 1.40

    # inverter gates: poly from the NMOS gate to the PMOS gate
    rect poly 1.44 0.65 1.59 0.99
    rect poly 1.90 0.34 2.05 0.99

    # Q: AX0, PD0 and PU0 in m1, PD0 to the second gate's contact below the row in li, and
    # m1 on to the read port. AX0 turns its Q side west, so the next column's RBL faces Q.
    mcon 0.285 0.21
    rect m1 0.14 0.095 0.43 0.555
    rect m1 1.18 -0.21 1.41 [expr {$yp + 0.21}]
    rect li 1.21 -0.57 1.38 -0.23
    rect li 1.21 -0.57 2.14 -0.40
    rect m1 0.14 0.415 4.105 0.555
    rect li 3.84 0.40 [expr {$usual ? 4.45 : 4.91}] 0.57
    mcon 3.96 0.485

    # QB: first gate, both drains and AX1 in li
    rect li 1.35 0.55 2.28 0.72
    rect li 2.11 -0.23 2.28 [expr {$yp + 0.23}]
    rect li 2.11 -0.085 2.85 0.085

    # VSS: latch sources to the middle track, read port to the strip over RBL
    via1 1.745 $yn
    via1 4.065 $yn
    rect m2 3.935 -0.13 5.035 0.13

    # VDDA: PMOS sources and nwell tap
    rect m1 1.62 [expr {$yp - 0.07}] 2.99 [expr {$yp + 0.07}]
    mcon 2.85 $yp
    via1 2.85 $yp
    rect m2 2.71 0.56 2.99 1.51

    # write wordline: both AX gates in m1, one stack
    rect m1 0.36 -0.62 3.13 -0.48
    via1 2.40 -0.55
    rect m2 2.27 -0.73 2.53 0.29
    via2 2.40 0.10

    # read wordline: li from the gate contact west to a stack behind a VSS m1 leg, away from RBL
    rect li 3.765 -0.57 [expr {$usual ? 4.91 : 4.45}] -0.40
    rect li 3.765 -0.685 3.935 -0.40
    mcon 3.85 -0.60
    via1 3.85 -0.60
    via2 3.85 -0.55
    rect m1 3.935 -0.21 4.275 0
    rect m1 4.135 $bottom 4.275 -0.21

    # bitlines
    via1 0.725 $yn
    via1 3.205 $yn
    rect m2 0.655 $bottom 0.795 $top
    rect m2 3.135 $bottom 3.275 $top

    # RBL in m1 under a VSS strip of its own width in m2, so the m3 wordlines cross a shield,
    # and a VSS m1 shield 0.7 um east of it against the next column's wordline and WBL
    rect m1 4.895 $bottom 5.035 $top
    rect m2 4.895 $bottom 5.035 $top
    rect m1 5.735 $bottom 5.875 $top
    via1 5.805 1.0
    rect m2 5.035 0.87 5.805 1.13
    rect m2 5.665 0.87 5.945 1.59

    # supply tracks: VSS and VDDA in m2 down the cell, in m3 across it
    rect m2 1.675 $bottom 1.815 $top
    rect m2 2.78 $bottom 2.92 $top
    rect m3 0 -0.70 $W -0.40
    rect m3 0 -0.05 $W 0.25
    rect m3 0 0.60 $W 0.90
    rect m3 0 1.25 $W 1.55
    via2 2.85 0.75
    via2 1.745 1.40
    via2 5.805 1.40

    # ports and the inner nets that benches probe
    row_pin WWL 0.10
    row_pin RWL -0.55
    row_pin VDDA 0.75
    row_pin VSS 1.40
    column_pin WBL m2 0.725
    column_pin WBLB m2 3.205
    column_pin RBL m1 4.965
    pin Q m1 1.18 0.70 1.41 0.90 0
    pin QB li 2.11 0.75 2.28 0.95 0
    pin RX li 4.44 -0.085 4.59 0.085 0
    save $name
}

bitcell bitcell 0
bitcell bitcell_usual 1

# Arrays by plain translation, so every read port faces the same way. getcell puts the
# lower left corner of the bounding box, which is (0, -0.8) in the cell, on the box.
proc array_of {name cell rows columns} {
    global W H
    load $name -silent
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            box values [u [expr {$column * $W}]] [u [expr {$row * $H - 0.8}]] \
                       [u [expr {$column * $W}]] [u [expr {$row * $H - 0.8}]]
            select cell [getcell $cell]
            identify xr${row}c${column}
            select clear
        }
    }
}

array_of tile bitcell 16 16
for {set row 0} {$row < 16} {incr row} {
    row_pin WWL$row [expr {$row * $H + 0.10}]
    row_pin RWL$row [expr {$row * $H - 0.55}]
}
for {set column 0} {$column < 16} {incr column} {
    set x [expr {$column * $W}]
    column_pin WBL$column m2 [expr {$x + 0.725}]
    column_pin WBLB$column m2 [expr {$x + 3.205}]
    column_pin RBL$column m1 [expr {$x + 4.965}]
}
row_pin VDDA 0.75
row_pin VSS 1.40
save tile

array_of usual_column bitcell_usual 16 1
for {set row 0} {$row < 16} {incr row} {
    row_pin WWL$row [expr {$row * $H + 0.10}]
    row_pin RWL$row [expr {$row * $H - 0.55}]
}
column_pin WBL m2 0.725
column_pin WBLB m2 3.205
column_pin RBL m1 4.965
row_pin VDDA 0.75
row_pin VSS 1.40
save usual_column

foreach cell {bitcell bitcell_usual tile usual_column} {
    load $cell
    gds write $cell
}
quit -noprompt
