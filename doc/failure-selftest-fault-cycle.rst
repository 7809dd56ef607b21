Self-test faults landed on cycles where they do no harm
=======================================================

What was seen
  After the controller moved to a read cycle and a write cycle for each word, the
  self-test bench gave the wrong verdict for x_address and x_clock. Both runs ended with
  fail at 0, and x_clock counted one read more than a clean run.

Cause
  The faults are applied 300 cycles into the run, when every cycle used to carry a write
  and a read. Now the cycles alternate. WA at X in a cycle that carries only a read is
  never used. CLK at X in the low phase before a read makes the model spoil DOUT, which
  holds a read that the controller has already compared, and with WEN low no word can be
  reached. In both cases the model is right that no data is lost.

Fix
  The bench now waits from the 300th cycle for the next cycle whose pins carry a write
  (x_address and x_clock, whose low phase then follows a read not yet compared) or a read
  (x_read_enable). All three cases fail as expected again.
