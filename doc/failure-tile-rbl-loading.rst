RBL loading of the first drawn tile over its limits
===================================================

What was seen
  The first tile (cell pitch 5.1 by 2.95 um) had a read bitline capacitance of 1.04 fF a
  cell and a coupling share of 6.4 % to switching lines (tile_rbl bench, tt, extracted
  tile), against the specification's 1.0 fF and 5 %. A later version that met both at tt
  (0.88 fF, 3.0 %) gave 1.05 fF at ff_hot for cells holding 1, against 0.83 fF for cells
  holding 0.

Cause
  Most of the coupling came from the RWL via stack 0.43 um from RBL, and from the next
  column's WBL contact, which faced RBL across the cell edge with no shape between them. A
  VSS m1 shield 0.19 um from RBL cut the coupling but added about 0.23 fF a cell, and the
  VSS strip in m2 over RBL was wider than the line, which added fringe capacitance.

  At ff_hot a cell holding 1 keeps its RX node only a threshold below Q, so the storage
  device turns on within the 0.7 V sense swing. RX, and the channel of the storage
  device, then follow RBL down, which adds about 0.23 fF a cell there against 0.02 fF at
  tt. Leakage plays no part (0.25 nA for 16 cells).

Fix
  AX0 turns its Q side towards the cell edge, so the next column's RBL faces Q and no longer
  WBL. The RWL stack moves 1 um away from RBL behind a VSS m1 leg. The m2 VSS strip is as
  wide as RBL. The shield sits 0.7 um from RBL, in a pitch widened to 5.9 um. The cell is
  0.35 um shorter (2.6 um): the second inverter takes its gate contact below the NMOS row,
  and the p tap moves above the read port, so the nwell no longer sets the row pitch. The
  RBL then carries 0.47 fF of wiring a cell instead of 0.57 fF, and the rows hold at every
  corner of the tile's configuration (see the tile report).
