Keeper too weak for the current that follows a read of 1
========================================================

What was seen
  The leakage bench took the read current, the keeper current and the leakage of 127
  unaccessed cells from one DC point, which gave a read-to-leakage ratio of 77,706 at ff_hot
  and a keeper of 1,691 times the leakage at sf_hot. A column that has just read a 1 draws
  far more. With the leakage bench reading a 1 and precharging for the shortest low time
  (schematic), the 127 cells drew 325 to 407 nA from RBL in the next high phase at every
  corner, against 0.5 to 2.8 nA in DC. The keeper (w=0.42, l=1.5) gave 3.54 uA at fs_hot
  and 3.18 uA at ss_cold, only 8.7 and 9.5 times that current, under the ten that the
  design asks.

Cause
  In the reconfigured port the storage device of a cell holding 1 is on, so a read of 1
  pulls the inner node (RX) of every such cell down with RBL. The next precharge lifts RBL
  in a nanosecond, but the RX nodes climb back towards VDDA less a threshold through devices
  that are nearly off, so 127 of them keep drawing a few hundred nanoamperes for tens of
  nanoseconds. That current is a charge and not a leakage, so it hardly changes with the
  corner, and the keeper, which does, is weakest against it at 1.62 V.

Fix
  The leakage bench measures this case. The 127 unaccessed cells sit behind a 0 V source of
  their own, so its current is exactly what they draw and none of what the wire or the
  sense block take. The largest value in the high phase after the read, leaving out each
  control edge, is compared with DC, and the rows take the worse.

  The keeper was lengthened to l=1.1 (spice/rsense.spice). It now gives 4.17 uA at ss_cold
  and 4.89 uA at fs_hot, 12.4 and 12.0 times the current after a read, and 0.084 of the read
  current at fs_hot. Row keeper_hold now runs at ss_cold and fs_hot as well as at sf_hot.
  The access bench at ss_cold and fs_hot gave the same access times as before (4.80 and
  3.39 ns), and readmc at fs_hot with 5 samples gave 3.25 ns and no failed read of 0.
