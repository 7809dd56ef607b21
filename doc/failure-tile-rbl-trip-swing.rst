RBL capacitance over the swing to the sense trip
================================================

What was seen
  With the tile_rbl bench's swing moved from a fixed 0.7 V to each corner's sense trip
  (0.805 V at tt, 0.841 V at ss_cold, 0.728 V at ff_hot), rbl_cap_per_cell came out at
  0.974, 0.839 and 1.017 fF for the cells holding 1, against 0.780, 0.789 and 0.953 fF
  over 0.7 V. The cells holding 0 barely moved (0.759, 0.791 and 0.726 fF). The row's
  limit is 1.0 fF, so it now misses at ff_hot (``signoff sim signoff/tile.toml rbl
  --corner CORNER``, extracted tile).

Cause
  A cell holding 1 keeps RX only a threshold below Q. While RBL stays above that level
  the storage device is off and RX is not seen. Once RBL falls below it, the device turns
  on, and RX and the device's channel follow RBL down, about 0.29 fF a cell at ff_hot.
  The old swing entered that region only at ff_hot. The swing to the real trip enters it
  at tt as well and goes further at ff_hot, so a read removes more charge than the row
  used to count.

Fix
  Not mended yet. The wiring (0.468 fF a cell, 0.38 fF of it to the VSS shield and strip)
  and RX's junctions are what a redrawn cell can reduce, and the cell is redrawn with the
  column periphery in the next release. Until then the row stays failing at ff_hot with
  its figure. The access time does not suffer there, because ff_hot is the fastest
  corner (1.8 ns against a 7 ns limit).
