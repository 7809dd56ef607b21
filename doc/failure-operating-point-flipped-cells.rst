Operating point that leaves stored cells flipped
================================================

What was seen
  At the crossing fs, 1.62 V, -20 C the access bench gave 982.7 ns, a failure, for the
  background of ones: ten of the sixteen DOUTs never rose. Its log showed dynamic gmin
  stepping, true gmin stepping and source stepping all failing before the transient. The
  function bench at ff, 1.98 V, -20 C and the access bench at ff and sf, -20 C with VDDA
  0.2 V off VDD logged the same failures, and went on with whatever state ngspice had.
  Separately, the leakage bench at sf, 1.62 V, 85 C read the accessed cell at 5.9 uA instead
  of 95 uA.

Cause
  To save time in the operating point, the full-macro and column decks had been changed to
  set Q alone by .ic (ngspice spends time on every .ic node in every iteration). With QB
  free, the operating point no longer converged at some cold corners, and ngspice started
  the transient from a state in which 95 of the 143 simulated cells had lost their bit. The
  leakage bench took its DC figures from a plain op, which ignores .ic and only starts from
  .nodeset, and there the accessed cell settled partly flipped.

Fix
  The decks set Q and QB again. The function and access benches read every stored cell at
  t = 0 and count a cell off its bit as an error (function) or fail the run (access, which
  then reports 1000 ns and upset_cells). With Q alone at fs, 1.62 V, -20 C the check
  reported upset_cells = 95 and 1000 ns, and with Q and QB the same run gave 0 and 3.45 ns.
  The leakage bench takes its DC figures from the transient's operating point at t = 0,
  which holds every cell by .ic, and gave 303 at sf, 1.62 V, 85 C.
