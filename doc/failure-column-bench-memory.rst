Six-column droop bench killed for memory
========================================

What was seen
  A first droop bench with six 128-cell columns (both ports, settled, after a read, and a
  read of 1 against zeros) was killed by the kernel at 4.9 GB after 100 CPU seconds at tt,
  beside two full-macro runs.

Cause
  Each kit device instance carries its own copy of the binned model, so a 128-cell column
  holds about 0.8 GB whatever its run length. Six columns are as heavy as the whole macro.

Fix
  A column bench holds at most two columns. The droop bench puts both ports side by side
  and runs its transient twice, once settled and once after a read of 1, with `alterparam`
  between the runs. The read of 1 against 127 zeros moved to a bench of its own (readport),
  and the leakage bench takes the DC current of the 127 ones from the operating point of its
  transient column rather than from a column of its own. Each of these benches holds about
  1.7 GB.
