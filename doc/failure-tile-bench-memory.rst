Tile bench too large for one ngspice run
========================================

What was seen
  The first RBL capacitance deck held two tiles (one holding 0, one holding 1) and two
  usual-port columns, 4,352 devices in all. It ran 8.5 minutes at tt, and a rerun with KLU
  grew past 4.4 GB and was killed (signal 9).

Cause
  ngspice holds close to 1 MB for each instance of the kit's MOSFET, whatever the size of
  the netlist around it, so memory follows the device count and not the capacitors.

Fix
  The deck holds one tile, with column 7 at 0 and column 8 at 1, so both data are measured
  in one instance, and the usual-port column has a deck of its own (tile_usual). The tile
  run holds about 1.6 GB and takes about 75 s of CPU time a corner.
