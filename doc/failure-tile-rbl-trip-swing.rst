RBL capacitance over the swing to the sense trip
================================================

What was seen
  With the tile_rbl bench's swing moved from a fixed 0.7 V to each corner's sense trip
  (0.805 V at tt, 0.841 V at ss_cold, 0.728 V at ff_hot), rbl_cap_per_cell came out at
  0.974, 0.839 and 1.017 fF for the cells holding 1, against 0.780, 0.789 and 0.953 fF
  over 0.7 V. The cells holding 0 barely moved (0.759, 0.791 and 0.726 fF). The row's
  limit is 1.0 fF, so it missed at ff_hot (``signoff sim signoff/tile.toml rbl
  --corner CORNER``, extracted tile, with the wiring of Magic's nominal style at every
  corner).

Cause
  A cell holding 1 keeps RX only a threshold below Q. While RBL stays above that level
  the storage device is off and RX is not seen. Once RBL falls below it, the device turns
  on, and RX and the device's channel follow RBL down, about 0.29 fF a cell at ff_hot.
  The old swing entered that region only at ff_hot. The swing to the real trip enters it
  at tt as well and goes further at ff_hot, so a read removes more charge than the row
  used to count.

  The miss itself also rested on the nominal wiring. signoff extracts the tile at the
  nominal style at every corner, while ff_hot's limits give it the kit's low
  capacitance, and the macro's benches already take each corner's wiring from
  spice/wiring.txt.

Fix
  The tile bench takes the same per-corner RBL wiring as the macro's benches: a capacitor
  of (wire_rbl - 1) times the nominal RBL wiring on each measured RBL, with the coupled
  shares on the lines they couple to (benches/tile_rbl.py, wire_rbl in
  signoff/tile.toml). The row then reads 0.974 fF at tt, 0.994 fF at ss_cold and
  0.931 fF at ff_hot (same command, extracted tile). This change cuts both ways: the high
  style adds 0.155 fF a cell at ss_cold, which now leaves the row only 0.006 fF of
  margin. The wiring (0.468 fF a cell, 0.38 fF of it to the VSS shield and strip) and
  RX's junctions are what a redrawn cell can reduce.
