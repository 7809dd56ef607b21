Clock-high wake case that could not fail
========================================

What was seen
  The wake bench's second case (CLK high through the wake, the WEN latch set to 1 by
  initial condition) gave 0 lost bits at tt and ss_cold. With the reset device of the
  enable latches removed, the WEN latch that the case had set to 1 read 0.2 to 0.6 V by
  3 ns and 0 V by 20 ns, so the case still gave 0.

Cause
  The bench set its latch nodes by `.ic` while VDDP was 0 V. Those charges drain as soon as
  the transient starts, and in ngspice a latch left to itself powers up at 0 whether or not
  it has a reset. The case therefore tested a state that the bench could not hold.

Fix
  The case is now a bench of its own (wake_high). While VDDP passes 0.5 to 1.2 V, a smooth
  window on VDDP lets a 5 uA current into each latch: into the output of the WEN latch, and
  into or out of the storage node of each write-address and write-data latch, aimed at row
  127 with the inverse of the checkerboard that the row holds. The bench fails itself if a
  latch without a reset does not come up where it was aimed, or if READY is not high 3 ns
  before CLK falls. It counts every write wordline that passes 0.1 VDD before the read, and
  every bit of row 127 read back wrong.

  At ss_cold the clean macro gives 0 lost bits with the WEN latch at most 11 mV, and every
  address and data latch lands where it was aimed; at fs_hot, run once, 0 with the latch at
  most 18 mV. With the reset device's gate tied to VSS (the planted fault in
  tests/faults/fault_circuit.patch) the WEN latch comes up at 1.62 V, WWL127 rises and all
  16 bits of row 127 are lost, so the bench prints 17. The sign-off's faults check gave the
  same 17 bits at ss_cold on its patched copy.
