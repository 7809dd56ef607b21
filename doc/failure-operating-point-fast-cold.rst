Operating point at fast NMOS and -20 C
======================================

What we saw
-----------

The crossing runs of the function bench at ff, 1.98 V, -20 C and of the access bench at ff
and sf, 1.98 V, -20 C never got past their operating point. With every stored cell held by
.ic, ngspice sat in gmin stepping for more than 24 CPU minutes. The same decks converge at
every CI corner, ff_hot included, so the trouble comes with the cold, fast NMOS.

We cut the access deck at ff, -20 C down to its operating point and tried these, each
stopped after 5 to 7 minutes without an operating point (the copies ran at 1.8 V, because
they kept the deck's own ``.param vdd`` after signoff's):

- gmin stepping skipped (``gminsteps=0``), so that source stepping starts at once;
- the 16 flip-flops that load DOUT removed;
- the inner read-port node of each of the 143 real cells set by ``.nodeset``, and by
  ``.ic``, to the value that its stored bit gives.

We did not find the node that holds it up.

Fix
---

ngspice can take the operating point from a short transient instead (``optran 0 0 0 10p 5n
0`` in the control section, before each ``tran``, because ``reset`` clears it). With it the
cut-down deck found its operating point within 87 s of starting, and the three crossing runs
finished: 0 wrong bits in the function bench, and 1.79 ns and 2.28 ns of access time.
``make crossings`` runs these three with copies of the decks that carry the optran line,
under build/crossings, and leaves the other crossings on the CI decks.

The CI decks keep gmin stepping. On the access deck at tt the transient start moved the
access time by 1.5 ps and took half the CPU time of gmin stepping (66 against 136 s for the
cut-down run), but it ends 5 ns into a transient rather than at a DC point: the bench
buffers' supply still drew 8 mA there. Switching every CI deck to it needs a run of every
bench at every corner first.
