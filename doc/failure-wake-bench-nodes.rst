Wake bench set its latches through the wrong nodes
==================================================

What was seen
  In the wake bench's second case (CLK high through the wake, the WEN latch set to 1 by
  initial condition) the initial conditions written by benches/stimulus.py did not name
  the nodes on which the control block's input latches keep their bits, so the case did
  not aim a write at a stored row as intended. It was found by reading the generated deck
  against spice/ctrl.spice, before the case was counted.

Cause
  The input latches hold their bit on an inner node STORE, which is the inverse of D, and
  the write-enable latch's output net is wen_l. The script was written before the latch
  had its final form.

Fix
  The script now sets wen_l for the write enable, and xlwa<bit>.store and xld<bit>.store to
  the inverse of the address and data bits that it aims at, so the case aims a write of
  opposite data at a stored row, as the design review asks.
