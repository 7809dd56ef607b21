Read ports compared
===================

The macro's cell has the reconfigured read port: the storage device sits on RBL and the
read-wordline device goes to VSS. The usual 8T port has them the other way round. Both are
simulated on the same 128-cell column with the same precharge device and wire load, the
reconfigured port as spice/bitcell.spice and the usual one as spice/bitcell_usual.spice.
Robust SRAM Designs and Analysis (section 4.4) claims that the reconfigured port draws 54%
less RBL subthreshold leakage and reads 368 ps more slowly. This note sets our own runs
beside those claims.

Every figure comes from the drawn cells, extracted (signoff/orolinestore.toml gives both
cells their layout), with the periphery and the bench devices as schematic. The droop
figures are from the droop bench in the whole ``signoff run signoff/orolinestore.toml`` of
2026-12-24, and the read times from ``signoff sim signoff/orolinestore.toml readport
--corner CORNER`` on the same day. Both ran with the typical wiring at every corner, before each
corner took its own wiring (design review T2), and were not run again since; the droop
figures of the 2026-12-25 run with each corner's wiring are in the README's section on the
two read ports (17.9 to 30.4 mV after a read of 1 against 21.3 to 29.3 mV here).

How the ports were run
----------------------

The droop bench holds a 0 in row 127 and a 1 in the other 127 rows, the worst pattern for
holding a precharged RBL. It releases the precharge, raises RWL of row 127 1 ns later, and
prints the step of RBL across that edge and the droop over the 10 ns after it, with no
keeper. It does this twice: on a settled column, and on a column that read a 1 from row 0
in the previous cycle and was then precharged for the shortest low time (6 ns of CLK low,
5 ns of precharge). The current that the 127 unaccessed cells draw is measured through a
0 V source of their own. The readport bench reads a 1 from row 127 against 127 zeros,
which is the read that the book times, from RWL at half the rail to RBL at half the rail.

Results
-------

.. list-table:: Reconfigured port against usual port (extracted cells)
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
     - 2.85 / 2.95
     - 2.02 / 1.96
     - 0.58 / 0.25
   * - Largest current of 127 ones after a read, nA
     - 482 / 2.0
     - 398 / 0.25
     - 543 / 9.2
     - 559 / 5.4
     - 452 / 0.02
   * - Step at the RWL edge, settled, mV
     - -0.13 / 2.23
     - -0.12 / 1.33
     - -0.12 / 2.23
     - -0.13 / 1.98
     - -0.11 / 1.69
   * - Droop in 10 ns, settled, mV
     - 0.06 / 0.38
     - 0.05 / 0.57
     - 0.31 / 0.80
     - 0.30 / 0.87
     - 0.12 / 0.80
   * - Droop in 10 ns after a read of 1, mV
     - 23.9 / 0.38
     - 21.3 / 0.57
     - 26.0 / 0.80
     - 27.0 / 0.87
     - 29.3 / 0.80
   * - Read of 1 against 127 zeros, ps
     - 913 / 905
     - 1370 / 1359
     - 710 / 707
     - 685 / 682
     - 1569 / 1557

Each cell gives the reconfigured port first and the usual port second. Runs: droop and
readport at each corner.

What the figures show
---------------------

On a settled column the reconfigured port holds RBL better. It has no step at the RWL
edge (a tenth of a millivolt the other way, from the RWL edge's coupling), because the accessed cell's inner node sits behind its storage device, which is off
in a cell holding 0. In the usual port the RWL device sits on RBL and the inner node, near
0 V, takes 1.3 to 2.2 mV from RBL as the device turns on. Its droop over the next 10 ns
also comes mostly from the accessed cell: at tt the 127 other cells draw 0.23 nA, which
accounts for about 0.02 mV of the 0.38 mV.

The DC leakage does not follow the book. At the hot corners with fast NMOS (sf_hot and
ff_hot) the two ports leak within 5% of each other, and at the other corners the
reconfigured port leaks 2.3 to 2.5 times as much as the usual one. We did not find the 54%
saving in any of our runs, and we did not look further into the cause.

The book's read penalty does not show either. With 127 zeros on the column the
reconfigured port reads 3 to 12 ps more slowly than the usual one, against 368 ps in the
book. The two stacks carry the same two devices in the other order, and we did not study
where the book's difference comes from.

The reconfigured port has a cost that the book's comparison leaves out. After a read of 1,
the inner node of every unaccessed cell holding 1 has fallen with RBL through its storage
device, which is on. The next precharge restores RBL in about a nanosecond, but those
nodes climb back through devices that are nearly off, and together they draw 400 to
560 nA from RBL early in the next high phase. On an RBL with no keeper that is a droop of
21 to 29 mV in 10 ns, 30 to 60 times the usual port's. The current is a charge, so it
hardly changes with the corner, and it sets the keeper's lower bound at 1.62 V (failure
note "Keeper too weak for the current that follows a read of 1"). It is still small
against the sense inverter's trip point, 0.6 to 0.84 V below the rail.
