Operating point slowed by the stored data's initial conditions
==============================================================

What was seen
  The access deck at tt took 258 s, of which the first transient took 191 s and the second
  one, after ``alterparam`` and ``reset``, 67 s. ngspice's ``rusage all`` put 125 s of the
  first into the operating point, 130 iterations at about 1 s each, against 0.1 s an
  iteration in the second. Without its 143 ``.ic`` lines the same operating point took
  3.4 s.

Cause
  For every node with an initial condition, ngspice clears that node's row of the matrix
  at each load of the transient's operating point, and it finds the row's entries by
  walking every node of the circuit (ZeroNoncurRow in cktload.c). The cost grows with the
  number of held nodes times the size of the whole macro, about 290 held nodes against the
  periphery and the array's loads.

Fix
  The full-macro decks hold each simulated cell's Q and QB through 1 kOhm to its stored
  level in the operating point, and the pull falls to zero over the first 100 ps (a
  behavioural current source of the bench, ``store()`` in benches/stimulus.py). A plain
  current of 10 uA into Q was tried first and left 6 and 49 cells of the access deck at
  the latch's metastable point, because gmin stepping follows the symmetric solution; the
  pull towards a level does not have that solution. With the pull, the access deck at tt
  took 126 s and gave the same access times within 0.03 ps, and access at ss_cold, function
  at ss_cold and sf_hot, wake at ss_cold and at ff_hot, -20 C, wake_high at ss_cold, sleep
  and power gave the figures of the decks with ``.ic`` (``signoff sim`` of each, extracted
  cells). Every bench still counts a cell that the operating point left without its bit as
  a failure.
