Droop bench measured the accessed cell, not the leakage
========================================================

What was seen
  The droop bench gave 1.23 mV for the usual port against 0.06 mV for the reconfigured one
  at tt, and 0.9 mV for the usual port at ss_cold, where leakage is nil. The usual port's
  figure stayed the same with no unaccessed cell on the column.

Cause
  The window ran from 2.4 to 12.4 ns and took in the accessed cell's RWL edge at 2.5 ns. In
  the usual cell the RWL device sits on RBL, and its inner node, near 0 V in a cell holding
  0, takes charge from RBL as the device turns on. That step, not the leakage of the 127
  other cells, was most of the figure. The bench also started every column from its DC
  point, which a column never sees just after a read of 1.

Fix
  The droop bench now prints, for each port, the step across the RWL edge (from RWL at 10%
  of the rail to 0.5 ns after it passes half the rail) and the droop over the next 10 ns.
  It runs twice: on a settled column, and on one that has read a 1 from row 0 in the
  previous cycle and been precharged for the shortest low time. The locked figures are the
  worse droop of the two runs. The settled usual port still steps 0.7 to 1.1 mV, and the
  reconfigured port, after a read, droops about 30 times more than the usual one (read-port
  note).
