Cell current through a 0 V source rang under the trapezoidal rule
=================================================================

What was seen
  The droop bench at tt, with a 0 V source between each RBL and its 127 unaccessed cells,
  showed 230 nA into the usual port's cells while RBL sat still at 1.8000 V, and -200 nA a
  few nanoseconds later. The same cells drew 0.23 nA at the operating point.

Cause
  Under the trapezoidal rule the charge currents of the cells' junctions ring from step to
  step once the time step grows, and a branch current that is mostly charge shows it.

Fix
  The droop, leakage and readport benches use Gear integration (`.options method=gear`).
  The same run then gives 0.2 nA for the usual port at rest, and the reconfigured port's
  current after a read is unchanged in shape (450 nA at tt half a nanosecond into the high
  phase). The measures of the cells' current also leave out each control edge from 10% to
  90% of the rail and the 0.3 ns after it, where the junctions charge as RBL is kicked.
