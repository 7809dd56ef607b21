Overlapped March missed a coupling fault between neighbouring words
===================================================================

What was seen
  The self-test bench with the neighbour coupling cases, run on the controller whose
  write port trailed its read port by one word, gave no failure for couple_40_41 or
  couple_41_40 (fail stayed 0 through both passes), while it flagged couple_0_127 and
  couple_127_0 at the victim's address and bit (``signoff sim signoff/orolinestore.toml
  selftest --corner tt -j 1``, model with the tt parameters).

Cause
  The write of word a shared its cycle with the read of word a + 1 (a - 1 going down).
  A write that disturbs its neighbour after the sense, 5 ns into the cycle in the bench,
  leaves the read of that cycle correct, and the neighbour's own write in the next cycle
  puts the expected data back. The later elements meet the pair in the same overlapped
  order, so no read ever sees the flipped bit. Words 0 and 127 are far apart in time
  within an element and were caught.

Fix
  rtl/mbist.sv now reads each word in one cycle and writes it in the next, and no cycle
  carries both a read and a write. A run grows from 1,542 to 2,564 cycles. All four
  coupling cases are flagged at the victim's address and bit, and the clean run counts
  no cycle with both ports.
