Tile build drew over cells left by an earlier run
=================================================

What was seen
  After a change to the layout script, LVS of the tile reported every RWL shorted to the
  substrate net, and the usual-port column had two WBL labels, one of them at the old
  bitline track, while Magic's own DRC of the cells still passed.

Cause
  Magic's load command reads a cell from disk when a file of that name is there, and the
  script then painted the new geometry on top of the old. Each run of the script added to
  the cells of the run before.

Fix
  The script deletes build/layout before it draws, so every cell is drawn from nothing.
  Every DRC and LVS figure in the tile report comes from a build after this change.
