Read-of-0 check of the mismatch bench looked before DOUT was due
================================================================

What was seen
  The first readmc run at tt with mismatch (30 fixed-seed samples, schematic) counted a
  failed read of 0 in 4 samples (3, 7, 29 and 30), each with DOUT at 1.80 to 1.83 V at
  2.50 to 2.51 ns, the first instant of the window. A rerun of sample 3 printing DOUT
  showed it at 1.80 V at 2.3 ns, 1.35 V at 2.6 ns and 0.6 uV from 4 ns to the end.

Cause
  The bench's output latch has no earlier read, so the operating point leaves it at 0 or
  at 1 as the sample's mismatch falls. The window began 0.5 ns after the precharge ended
  and 0.3 ns after the latch opened, while a latch that started at 1 was still falling to
  the 0 that it then held. No droop of the read bitline was involved.

Fix
  The check now starts when DOUT is due, one column budget (5.4 ns) after RWL, and runs to
  the latch's closing. A droop that trips the sense inverter earlier still shows, because
  the half keeper lets go once the inverter has switched and the bitline does not come
  back. The access bench's read of 0 likewise starts at the access time (7 ns after the
  edge), and no longer 1 ns after it.
