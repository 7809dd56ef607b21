Read ports compared
===================

The macro's cell has the reconfigured read port: the storage device sits on RBL and the
read-wordline device goes to VSS. The usual 8T port has them the other way round. Both are
simulated on the same 128-cell column with the same precharge device and wire load, the
reconfigured port as spice/bitcell.spice and the usual one as spice/bitcell_usual.spice.
Robust SRAM Designs and Analysis (section 4.4) claims that the reconfigured port draws 54%
less RBL subthreshold leakage and reads 368 ps more slowly. This note sets our own runs
beside those claims.

Every figure comes from the schematic, with `signoff sim signoff/orolinestore.toml BENCH
--corner CORNER`: the droop bench for the leakage, the step and the droop, and the readport
bench for the read.

How the ports were run
----------------------

The droop bench holds a 0 in row 127 and a 1 in the other 127 rows, the worst pattern for
holding a precharged RBL. It releases the precharge, raises RWL of row 127 1 ns later, and
prints the step of RBL across that edge and the droop over the 10 ns after it, with no
keeper. It does this twice: on a settled column, and on a column that read a 1 from row 0
in the previous cycle and was then precharged for the shortest low time (5 ns of CLK low,
4 ns of precharge). The current that the 127 unaccessed cells draw is measured through a
0 V source of their own. The readport bench reads a 1 from row 127 against 127 zeros,
which is the read that the book times, from RWL at half the rail to RBL at half the rail.

Results
-------

.. list-table:: Reconfigured port against usual port (schematic)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - sf_hot
     - ff_hot
     - fs_hot
   * - DC current of 127 ones, nA
     - 0.58 / 0.23
     - 0.47 / 0.21
     - 2.80 / 2.93
     - 1.97 / 1.94
     - 0.53 / 0.23
   * - Largest current of 127 ones after a read, nA
     - 567 / 0.82
     - 571 / 0.22
     - 598 / 3.58
     - 611 / 2.33
     - 664 / 0.19
   * - Step at the RWL edge, settled, mV
     - 0.003 / 1.10
     - 0.003 / 0.70
     - 0.010 / 0.98
     - 0.010 / 0.80
     - 0.005 / 0.90
   * - Droop in 10 ns, settled, mV
     - 0.05 / 0.30
     - 0.04 / 0.35
     - 0.25 / 0.59
     - 0.23 / 0.62
     - 0.09 / 0.49
   * - Droop in 10 ns after a read of 1, mV
     - 17.3 / 0.30
     - 16.1 / 0.35
     - 18.2 / 0.63
     - 18.9 / 0.62
     - 21.8 / 0.49
   * - Read of 1 against 127 zeros, ps
     - 1082 / 1076
     - 1600 / 1591
     - 872 / 869
     - 835 / 832
     - 1813 / 1803

Each cell gives the reconfigured port first and the usual port second. Runs: droop and
readport at each corner.

What the figures show
---------------------

On a settled column the reconfigured port holds RBL better. It has no step at the RWL
edge, because the accessed cell's inner node sits behind its storage device, which is off
in a cell holding 0. In the usual port the RWL device sits on RBL and the inner node, near
0 V, takes 0.7 to 1.1 mV from RBL as the device turns on. Its droop over the next 10 ns
also comes mostly from the accessed cell: at tt the 127 other cells draw 0.23 nA, which
accounts for about 0.02 mV of the 0.30 mV.

The DC leakage does not follow the book. At the hot corners with fast NMOS (sf_hot and
ff_hot) the two ports leak within 5% of each other, and at the other corners the
reconfigured port leaks 2.3 to 2.5 times as much as the usual one. We did not find the 54%
saving in any of our runs, and we did not look further into the cause.

The book's read penalty does not show either. With 127 zeros on the column the
reconfigured port reads 3 to 10 ps more slowly than the usual one, against 368 ps in the
book. The two stacks carry the same two devices in the other order, and we did not study
where the book's difference comes from.

The reconfigured port has a cost that the book's comparison leaves out. After a read of 1,
the inner node of every unaccessed cell holding 1 has fallen with RBL through its storage
device, which is on. The next precharge restores RBL in about a nanosecond, but those
nodes climb back through devices that are nearly off, and together they draw 570 to
660 nA from RBL early in the next high phase. On an RBL with no keeper that is a droop of
16 to 22 mV in 10 ns, 30 to 60 times the usual port's. The current is a charge, so it
hardly changes with the corner, and it sets the keeper's lower bound at 1.62 V (failure
note "Keeper too weak for the current that follows a read of 1"). It is still small
against the sense inverter's trip point, 0.6 to 0.84 V below the rail.
