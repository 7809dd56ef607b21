Bitcell tile
============

The 8T cell with the reconfigured read port is drawn in Magic by layout/tile.tcl, from
the kit's nfet_01v8 and pfet_01v8 generators with no guard ring and at most one gate
contact a device, under the ordinary logic rules. The same script draws the usual-port
cell on the same footprint, a 16 x 16 tile of the reconfigured cell and a 16-cell column
of the usual one, and writes everything to build/layout. ``make tile`` runs it and
``make tile-plot`` redraws doc/tile.png.

.. image:: tile.png

The cell
--------

The cell is 5.9 um wide and 2.6 um tall (15.3 um2, against 20 um2 in the plan's
budget). The tile is 94.4 by 41.6 um at that pitch; its sign-off area figure, which takes
the bounding box, is 3935.7 um2.

AX0, the latch and AX1 sit on one NMOS row with the read port at its east end, and the
two PMOS sit above them in an nwell that covers the PMOS only. The latch devices share
their supply contacts, and the read port's two devices share RX. The first inverter has
its gate contact between the rows, the second one below the NMOS row, where Q reaches
it in li. Every device keeps the schematic's width and length. Their junction areas are
in spice/bitcell.spice as the extraction gives them, because no contact is shared with a
neighbouring cell.

The cells are placed by plain translation, so every read port faces the same way and
every RBL sees the same neighbours. Each cell has an n tap and a p tap of its own.

.. list-table::
   :header-rows: 1

   * - Layer
     - Direction
     - Nets
   * - li, m1
     - local
     - Q, QB, RX, device connections; WWL between the two AX gates
   * - m1
     - vertical
     - RBL, and a VSS shield 0.7 um east of it
   * - m2
     - vertical
     - WBL, WBLB, VSS (middle track), VDDA, and a VSS strip over RBL
   * - m3
     - horizontal
     - RWL, WWL, VDDA, VSS

The ports are labelled on metal in each cell: WWL, RWL, VDDA and VSS on m3, WBL and WBLB
on m2, RBL on m1. Q and QB carry labels too, so the extracted netlist keeps the names
that the benches set and probe (v(xr127c14.q)), and so does RX.

Read bitline
------------

RBL runs in m1 under a VSS strip of its own width in m2, so the m3 wordlines cross a
grounded shield and not RBL. A VSS line in m1 sits 0.7 um east of RBL, between it and the
next column's AX0, whose wordline contact and WBL would otherwise face RBL. AX0 turns its
Q side towards that edge for the same reason. The RWL stack sits 1 um from RBL behind a
VSS leg. The first tile did not have these, and missed both RBL rows (failure note "RBL loading
of the first drawn tile over its limits").

Figures
-------

Every figure below comes from the extracted tile or column, in the tile's own sign-off
configuration (signoff/tile.toml), with ``signoff run signoff/tile.toml``. The bench
tile_rbl drives RBL from its precharge down over the 0.7 V sense swing in 10 ns and takes
the charge that flows, less the steady current before the ramp (leakage, under 0.3 nA for
16 cells). Column 7 holds 0 and column 8 holds 1, and the row takes the worse. The
coupling share comes from two AC runs at 1 MHz with RBL at its precharge: the current
into RBL with every WBL, WBLB, WWL, RWL and other RBL driven, over the current with RBL
driven alone. Both runs carry a known 10 fF plus 1 fF pair, which reads 11 fF and
9.09 % at every corner.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - rbl_cap_per_cell, fF (cells at 0 / at 1)
     - <= 1.0
     - 0.757 / 0.780
     - 0.787 / 0.789
     - 0.726 / 0.953
   * - rbl_coupling_pct, % (cells at 0 / at 1)
     - <= 5
     - 3.18 / 3.33
     - 3.02 / 3.12
     - 3.40 / 4.30
   * - usual_rbl_cap_per_cell, fF, usual-port column (measured)
     - none
     - 0.759
     - 0.789
     - 0.728

At ff_hot a cell holding 1 keeps RX only a threshold below Q, so its storage device turns
on within the swing and adds RX and its own channel to RBL. That is the worst case of the
row. At tt and ss_cold the difference between the data is under 0.03 fF.

Line capacitance per cell
-------------------------

The table gives each line's capacitance per cell at tt from AC runs of the tile_rbl
bench: on the extracted tile, on the schematic tile (devices only, with the same junction
areas), and the difference, which is the wiring. Bitlines are column 7 (16 cells), and
wordlines are row 7 (16 cells, one of them holding 1). RBL is from the swing, as in the
row.

.. list-table::
   :header-rows: 1

   * - Line
     - Extracted, fF
     - Schematic, fF
     - Wiring, fF a cell
     - Wiring, fF/um
   * - RBL (cells at 1)
     - 0.780
     - 0.317
     - 0.464
     - 0.18
   * - WBL
     - 1.064
     - 0.358
     - 0.707
     - 0.27
   * - WBLB
     - 1.116
     - 0.358
     - 0.758
     - 0.29
   * - WWL
     - 3.583
     - 0.962
     - 2.621
     - 0.44
   * - RWL
     - 2.253
     - 0.350
     - 1.903
     - 0.32

spice/array.py gives these wiring figures to the cells that stay as kit-device loads (15 a
row on every wordline but row 127's, 127 a column on every bitline but column 14's), since
the drawn cells carry their own. At tt, 3.3 % of the 0.74 fF that the AC run sees is about
0.025 fF a cell from RBL to all switching lines together, most of it to RWL and WWL. A cell
extracted alone has none of it towards the next column, so array.py puts 0.025 fF a cell on
every RBL, half to its own WBLB and half to the next column's WBL.

In the macro's configuration
----------------------------

signoff/orolinestore.toml gives both cells their layout::

    [[cell]]
    name = "bitcell"
    layout = "build/layout/bitcell.gds"

    [[cell]]
    name = "bitcell_usual"
    layout = "build/layout/bitcell_usual.gds"

so the macro's benches simulate the extracted cells. ``make tile`` must run before
``signoff run signoff/orolinestore.toml``. With the drawn cells, the leakage bench at tt
gave a read current of 108 uA, 0.58 nA of leakage from 127 cells (ratio 186,830), and a
keeper share of 0.043 (``signoff sim signoff/orolinestore.toml leakage --corner tt``).
Every macro and column bench of the sign-off now runs on the drawn cells; the README gives
their figures.

Planted fault
-------------

tests/faults/fault_layout.patch leaves out the contact that joins AX0 to the Q wire.
``signoff run`` builds the patched copy with ``make tile``, and LVS of the tile fails
there while the clean copy passes.

Not checked
-----------

Antenna rules and density are not run on the tile. Mismatch is not simulated on the
tile's rows. The tile has no LEF, since nothing places it yet.
