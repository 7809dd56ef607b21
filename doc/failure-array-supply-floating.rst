Array cells on a floating supply in every full-macro bench
===========================================================

What was seen
  The sleep bench at tt and 85 C printed an array current of exactly 0, and its operating
  point showed i(vsupa) = 0 with both storage nodes of cell r0c14 at 0.057 V. The run log's
  node list held a node named xdut.{vdda}: the cells' supply was a node of its own inside
  the macro, tied to nothing, so every full-macro figure up to then (access, wake, sleep)
  came from cells that could not hold data.

Cause
  The array has 306 ports, and the macro's instance line named VDDA as its 305th node.
  ngspice 45 reads a node after the 99th on an instance line as a possible parameter, and
  wraps it in braces when its name is that of a parameter; the sign-off command sets a
  parameter vdda for the array rail. A ten-line deck shows it: with 98 other nodes before
  VDDA the supply connects, with 99 it does not, whatever the line's length in characters.

Fix
  VDDA and VSS are now the array's first two ports (spice/array.py, spice/orolinestore.py),
  so no node with a parameter's name sits past the 99th on any instance line. The row
  decoders (146 nodes) and the control block (101 nodes) end in VDDP and VSS, which are no
  parameter's names. Every full-macro bench was run again after the change.
