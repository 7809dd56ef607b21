Column read slower than planned at ss_cold
==========================================

What was seen
  The plan put the skewed sense inverter's trip point 0.7 V below the rail. On the
  schematic column (readmc bench at ss_cold, nominal devices) the RBL had to fall
  0.84 V before the inverter switched, and RWL to DOUT took 3.37 ns at ss_cold against
  1.86 ns at tt.

Cause
  The inverter's PMOS must still conduct when RBL has fallen by its threshold, so its trip
  point can never rise above VDD less the PMOS threshold, about 0.78 V at ss_cold for the
  kit's 1.8 V device, however wide the PMOS is drawn against a long NMOS.

Fix
  None in the sense itself: the kit has no lower-threshold PMOS in the device set that the
  specification allows. The read time is held instead by the cell's read current, the
  keeper kept under a tenth of it (row keeper_share), and a wordline budget of 1.6 ns from
  CLK (row wordline_time), so the column gets 5.4 ns of the 7 ns access time (row
  read_column_mismatch, with mismatch).
