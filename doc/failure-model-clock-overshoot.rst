Periphery run's rail check tripped on a clock overshoot
=======================================================

What was seen
  The model bench's periphery run checks that each of its two runs is at the supply end it
  is meant for, VDD and CLK high each within 1% of the rail. The first version took CLK's
  maximum over the run and failed at tt at the low end: CLK peaked at 1.661 V on a 1.62 V
  rail, 2.5% over.

Cause
  CLK comes from a kit buffer on the bench supply, and its output rises past that rail for a
  moment at an edge before it settles. The check took that peak for the level.

Fix
  The check takes CLK in the middle of the first read's high phase, where it is at the
  rail (1.62 V and 1.98 V at tt), and VDD at the macro when SLEEP falls.
