Function bench over 15 CPU minutes at one corner
================================================

What was seen
  The function bench at tt (schematic, `signoff sim signoff/orolinestore.toml function
  --corner tt`) was stopped after more than 24 CPU minutes with its time step capped at
  0.2 ns, before it had a result. With the cap removed it took 24.5 CPU minutes for its
  469 ns pattern and gave errors = 0. The bench runs at five corners in CI, so it alone
  would take two hours of CPU.

Cause
  The macro holds about 5,500 kit BSIM4 devices, whose internal nodes make a matrix of
  tens of thousands of rows, and ngspice factors it with its default solver, SPARSE 1.3,
  at every Newton iteration. The step cap was a small part: the cost is the factoring.
  On the power bench at tt the same deck took 8.5 CPU minutes with SPARSE and 4.8 with
  KLU, most of the latter in the operating point.

Fix
  Every full-macro deck asks for KLU (`.options klu`, written by benches/stimulus.py). The
  function bench keeps its whole pattern: checkerboard and inverse back to back, the read
  of 0 beside writes of 0x5555 and 0xAAAA, and sleep, wake and retention.
