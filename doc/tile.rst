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
configuration (signoff/tile.toml), with ``signoff sim signoff/tile.toml rbl --corner CORNER``
and ``... usual --corner CORNER``. The bench tile_rbl drives RBL in 10 ns from its
precharge down to the corner's sense trip and takes the charge that flows, less the steady
current before the ramp (leakage, under 0.3 nA for 16 cells). The swing is the rail less
the trip point V_M_V that the model bench's sense run gives in
rtl/params/CORNER/orolinestore_params.svh: 0.805 V at tt, 0.841 V at ss_cold and 0.728 V
at ff_hot. Column 7 holds 0 and column 8 holds 1, and the row takes the worse. The
coupling share comes from two AC runs at 1 MHz with RBL at its precharge: the current
into RBL with every WBL, WBLB, WWL, RWL and other RBL driven, over the current with RBL
driven alone. Both runs carry a known 10 fF plus 1 fF pair, which reads 11 fF and
9.09 % at every corner. signoff extracts the tile at the nominal style at every corner,
so each measured RBL also gets the change of its wiring at the corner's style, as the
macro's lines do (section "Wiring at each corner" below): a capacitor of
(wire_rbl - 1) times RBL's nominal wiring, its coupled shares on RWL, WWL and WBLB and
the rest on ground. wire_rbl is 1 at tt, 1.331 at ss_cold and 0.816 at ff_hot in
signoff/tile.toml. The usual-port column, on the same footprint and RBL track, gets the
same change on its RBL.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - rbl_cap_per_cell, fF (cells at 0 / at 1)
     - <= 1.0
     - 0.759 / 0.974
     - 0.945 / 0.994
     - 0.640 / 0.931
   * - rbl_coupling_pct, % (cells at 0 / at 1)
     - <= 5
     - 3.18 / 3.33
     - 3.16 / 3.24
     - 3.34 / 4.37
   * - usual_rbl_cap_per_cell, fF, usual-port column (measured)
     - none
     - 0.761
     - 0.947
     - 0.642

A cell holding 1 keeps RX only a threshold below Q, so once RBL has fallen far enough its
storage device turns on and adds RX and its own channel to RBL. Over the 0.7 V swing that
the row used before, this showed only at ff_hot (0.953 fF). Over the swing to the real
trip it shows at tt too. At ff_hot, with the nominal wiring that signoff's extraction
gives, the row read 1.017 fF and missed; with the corner's own wiring it reads the figure
above. At ss_cold the high style adds 0.155 fF a cell, so that corner now has the least
margin. The failure note "RBL capacitance over the swing to the sense trip" has both
figures and what a redrawn cell would change.

Wiring at each corner
---------------------

signoff extracts the drawn cells with Magic's default (nominal) style at every corner,
whatever the corner's cap says. So the macro's benches would see nominal wiring on the
drawn cells at ss_cold and fs_hot, whose limits give high capacitance, and at ff_hot and
sf_hot, whose limits give low. The project's own per-corner wiring stands in for it.

``make wiring`` runs layout/wiring.tcl, which flattens the tile as signoff does, labels
its ports again and extracts it at the kit's nominal, ngspice(hrhc) and ngspice(lrlc)
styles, capacitance only with coupling kept. layout/wiring.py then writes
spice/wiring.txt. A line's wiring a cell is its capacitance to every other net in that
extraction over the cells it spans. The devices' own capacitance stays in the models, so
this is the same figure as the difference between the extracted and the schematic tile
that this page gave before (0.464, 0.707, 0.758, 2.621 and 1.903 fF for RBL, WBL, WBLB,
WWL and RWL at tt). Bitlines are column 7, wordlines row 7, and Q and QB are the cell at
row 7, column 7.

.. list-table::
   :header-rows: 1

   * - Line
     - Nominal, fF a cell
     - hrhc, fF a cell
     - lrlc, fF a cell
     - hrhc / nominal
     - lrlc / nominal
   * - RBL
     - 0.468
     - 0.623
     - 0.382
     - 1.331
     - 0.816
   * - WBL
     - 0.706
     - 0.860
     - 0.596
     - 1.219
     - 0.844
   * - WBLB
     - 0.757
     - 0.951
     - 0.710
     - 1.256
     - 0.937
   * - WWL
     - 2.622
     - 3.023
     - 2.137
     - 1.153
     - 0.815
   * - RWL
     - 1.903
     - 2.056
     - 1.549
     - 1.080
     - 0.814
   * - Q
     - 2.152
     - 2.726
     - 1.793
     - 1.267
     - 0.833
   * - QB
     - 0.863
     - 1.123
     - 0.683
     - 1.301
     - 0.791

Of RBL's 0.468 fF, 0.0094 fF couples to RWL, 0.0063 fF to WWL and 0.0022 fF to its own
WBLB; the next column's WBL gets none.

The corners whose limits say cap = "high" (ss_cold, fs_hot) take the hrhc ratios, those
that say "low" (ff_hot, sf_hot) the lrlc ratios, and tt takes 1. They are .param values
of each corner in signoff/orolinestore.toml (wire_rbl, wire_wbl, wire_wblb, wire_wwl,
wire_rwl and wire_periphery), and spice/wiring.spice gives the typical corner's 1 to a
deck run on its own. The factors act in three ways:

- spice/array.py gives the cells that stay as kit-device loads each line's nominal
  wiring times its factor. Each line of the drawn cells, which carry their own nominal
  wiring, gets (factor - 1) times that wiring to VSS: the 128 cells of column 14 and the
  16 of row 127, and one cell on every other line. The column decks (leakage, droop,
  readport, readmc) and the model's block runs do the same on their RBLs. Their
  wordlines are bench controls driven by kit buffers, so they take no change.
- The load cells' RBL coupling goes to the lines that the extraction gives it, one
  capacitor a cell to its row's RWL and WWL and one a column to its WBLB. The drawn cells
  carry theirs, so they get none.
- The schematic periphery's typed-in wires (the predecode lines of spice/rowdec.py, PCH
  and HOLD in ctrl, the header's two gate lines and each DOUT wire in rsense) take
  wire_periphery. The periphery is not drawn yet, so its wires take the widest ratio of
  the tile's unshielded lines at each style: WBLB's 1.256 at hrhc and RWL's 0.814 at lrlc.

At the low style the change on the drawn lines is negative, for example -11.0 fF on RBL14
at ff_hot, where the drawn cells bring +59.9 fF of their own. ngspice converged with it in
the runs made at that style (the wake bench at ff_hot and -20 C, the leakage bench at
ff_hot and sf_hot), so it is used.

Q and QB are inner nodes of the extracted cell, which a capacitor outside the cell cannot
reach. They keep their nominal wiring at every corner, 27 to 30 % under the high style
and 17 to 21 % over the low one.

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
