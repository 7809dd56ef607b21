Keeper too weak for the current that follows a read of 1
========================================================

What was seen
  The leakage bench took the read current, the keeper current and the leakage of 127
  unaccessed cells from one DC point, which gave a read-to-leakage ratio of 77,706 at ff_hot
  and a keeper of 1,691 times the leakage at sf_hot. A column that has just read a 1 draws
  far more. With the leakage bench reading a 1 and precharging for the shortest low time
  (schematic), the 127 cells drew 416 to 572 nA from RBL early in the next high phase,
  against 0.5 to 2.8 nA in DC. The keeper (w=0.42, l=1.5) gave 4.74 uA at sf_hot, 3.54 uA
  at fs_hot and 3.18 uA at ss_cold, only 8.4, 7.1 and 7.6 times that current, under the ten
  that the design asks.

Cause
  In the reconfigured port the storage device of a cell holding 1 is on, so a read of 1
  pulls the inner node (RX) of every such cell down with RBL. The next precharge lifts RBL
  in about a nanosecond, but the RX nodes climb back towards VDDA less a threshold through
  devices that are nearly off, so 127 of them keep drawing a few hundred nanoamperes for
  tens of nanoseconds. That current is a charge and not a leakage, so it hardly changes
  with the corner, and the keeper, which does, is weakest against it at 1.62 V.

Fix
  The leakage bench measures this case. The 127 unaccessed cells sit behind a 0 V source of
  their own, so its current carries nothing of what the wire, the precharge device or the
  keeper take. It does carry the charge of the cells' own junctions whenever RBL moves, so
  the bench takes their capacitance from the precharge release of the first cycle, while
  the cells are settled (17 to 23 fF), and subtracts that charge current. The largest
  remaining current in the high phase after the read, away from the edges of PCHB, OLE and
  RWL, is compared with DC, and the rows take the worse.

  The keeper was shortened to l=1.0 (spice/rsense.spice). It gives 4.49 uA at ss_cold,
  5.40 uA at fs_hot and 6.81 uA at sf_hot, 10.8, 10.9 and 12.1 times the current after a
  read, and 0.093 of the read current at fs_hot. Row keeper_hold now runs at ss_cold and
  fs_hot as well as sf_hot. At fs_hot the read current is only 121 times the current after a
  read, so any keeper that meets both bounds there sits within about 10% of each.

  With the new keeper the access bench gave 4.80 ns at ss_cold and 3.40 ns at fs_hot (4.59
  and 3.22 ns with VDDA 0.2 V above VDD), the same as with the old keeper to 0.01 ns, and
  readmc at fs_hot with 5 samples gave 3.26 ns (mean plus 3 sigma) and no failed read of 0.
