Wake bench did not start from a collapsed VDDP, and took the wrong peak
=======================================================================

What was seen
  The first wake run at tt (schematic) printed lost_bits = 1 for the case that wakes with
  CLK high, and a peak supply current of 0.12 mA during the wake.

Cause
  The bench began awake: its operating point had the periphery on, and in the CLK-high case
  the write-enable latch was set to 1 by initial condition while CLK was high, so the macro
  wrote at t = 0, before any sleep. The case did not test what the design review asks (a
  wake that releases the clamps onto latches that powered up at random). The peak was
  taken as the maximum of the supply source's current, which flows out of its positive
  node and is negative, so the maximum was the smallest draw.

Fix
  SLEEP is high from the operating point on and falls at 3 ns, so the wake starts with both
  header stages off and VDDP held at VSS by its discharge device; the bench prints VDDP at
  that moment (vddp_start_v) and counts a start above 0.1 V as a failure. The peak is now
  the minimum of the source current, printed as a magnitude. The tt run after the fix gave
  VDDP 0.8 uV at the start, lost_bits = 0, twake = 17.6 ns and a peak of 13.1 mA.
