Crossings of the ranges
=======================

CI runs the macro at five corners (tt, ss_cold, ff_hot, fs_hot, sf_hot). The specification's
ranges, 1.62 to 1.98 V and -20 to 85 C, allow six more crossings of process, supply and
temperature, which `make crossings` runs once outside CI with the function, access, wake,
leakage and write_margin benches (50 mismatch samples). Each run is `signoff sim
signoff/orolinestore.toml BENCH` at the corner and temperature or supply given below, with
VDDA moved with VDD, and each figure here comes from its log in build/crossings. The
bitcells are the drawn ones, extracted, and the periphery is schematic. Every run is from
2026-12-24, when every wire load still had its nominal wiring at every corner. The runs
were not repeated after the wire loads took each corner's own wiring (doc/tile.rst), except
for the output hold at the end of this page.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Run as
   * - ss_hot: slow, 1.62 V, 85 C
     - ``--corner ss_cold --at temp=85``
   * - fs_cold: slow NMOS, fast PMOS, 1.62 V, -20 C
     - ``--corner fs_hot --at temp=-20``
   * - ff_low: fast, 1.62 V, 85 C
     - ``--corner ff_hot --at vdd=1.62 --at vdda=1.62``
   * - sf_low: fast NMOS, slow PMOS, 1.62 V, 85 C
     - ``--corner sf_hot --at vdd=1.62 --at vdda=1.62``
   * - ff_cold: fast, 1.98 V, -20 C
     - ``--corner ff_hot --at temp=-20``
   * - sf_cold: fast NMOS, slow PMOS, 1.98 V, -20 C
     - ``--corner sf_hot --at temp=-20``

Results
-------

The access bench also runs the rows that move VDDA by 0.2 V, and the table gives the worst
of its runs. Write margins are mean less 3 sigma over 50 samples, the worse of VDDA at VDD
and VDDA 0.2 V above it. The last column is the worst figure of the CI corners in the whole
run of 2026-12-24, for comparison.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_hot
     - fs_cold
     - ff_low
     - sf_low
     - ff_cold
     - sf_cold
     - CI worst
   * - function errors, bits
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - read access time, ns
     - 4.35
     - 3.45
     - 2.43
     - 3.25
     - 1.79
     - 2.28
     - 4.64
   * - CLK to RWL, ns
     - 1.19
     - 0.98
     - 0.90
     - 1.05
     - 0.61
     - 0.72
     - 1.20
   * - wake time, ns
     - 19.0
     - 18.4
     - 17.3
     - 17.8
     - 16.7
     - 17.0
     - 19.1
   * - wake peak current, mA
     - 8.6
     - 10.1
     - 10.8
     - 8.4
     - 18.3
     - 15.7
     - 18.3
   * - read current over the 127 cells
     - 179
     - 281
     - 205
     - 303
     - 501
     - 409
     - 179 (fs_hot)
   * - keeper over the 127 cells
     - 13.3
     - 23.4
     - 11.3
     - 14.2
     - 26.0
     - 18.9
     - 12.9
   * - keeper over read current
     - 0.076
     - 0.086
     - 0.057
     - 0.048
     - 0.053
     - 0.047
     - 0.093
   * - write margin, mV
     - 348
     - 260
     - 477
     - 583
     - 640
     - 744
     - 226

What the crossings changed
--------------------------

Every row holds at every crossing. At ff_cold and sf_cold the full-macro operating point
with 286 cell nodes held by .ic stays in gmin stepping: the function bench at ff_cold and
the access bench at ff_cold and sf_cold were still there after 24 CPU minutes, and copies of
the access deck cut down to their operating point did not finish with source stepping
either. These three runs take their operating point from a 5 ns transient
instead (ngspice's optran, failure note "Operating point at fast NMOS and -20 C"). `make
crossings` runs them with copies of the function and access decks under build/crossings,
each with an optran line before every tran, and a configuration that points at the copies.
Their figures above are from those runs on 2026-12-24 (function 0 wrong bits and every WWL
at most 12 mV through sleep and wake; access 1.79 ns at ff_cold and 2.28 ns at sf_cold,
with VDDA 0.2 V off VDD no slower). In the first pass, before the fix below, these runs
logged a failed operating point, so their figures from that pass do not stand. Two figures
came out worse than at every CI corner, so each now has a row of the project's own in
signoff/orolinestore.toml, with the crossing as its ``at``:

- keeper_hold_low_supply: the keeper over the 127 cells' current after a read of 1 is 11.3
  at ff_low, against 12.9 at sf_hot. A fast keeper at the low supply gives less current
  while the cells' current after a read hardly changes.
- read_current_ratio_slow_hot: the read current over the 127 cells' current is 179 at
  ss_hot, a hair under the 179.1 of fs_hot. The specification's limit of 100 applies.

The window figure of the keeper (keeper_window, at least 230) is the plan's sizing figure at
sf_hot, where it is 272. At ss_hot and ff_low the same ratio is 179 and 205. The two
bounds that the window stands for, keeper over the cells' current and keeper over the read
current, hold at both (13.3 and 0.076, 11.3 and 0.057), so the window row stays at sf_hot.

The wake peak current is largest at ff_cold, which is where its row already runs. No other
crossing is worse than a CI corner.

The first pass of the crossings found two faults in the benches, and both are mended: an
operating point that left stored cells flipped at ff_cold and fs_cold, and a leakage bench
whose DC figures came from a plain op at sf_low (failure note "Operating point that leaves
stored cells flipped"). The figures above are from the runs after the fix.

The output hold
---------------

tOH was left out of the crossing runs above. It was taken afterwards from the model
bench's periphery run, which simulates the periphery blocks as schematic with the drawn
cells of row 127, at 1.62 V and at 1.98 V for the corner's process and temperature. The
runs of 2026-12-25, the first before the wire loads followed the corner and the second
after:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Run as
     - tOH, ns
   * - ff_cold: fast, 1.98 V, -20 C
     - ``MODEL_STEPS=blocks signoff sim signoff/orolinestore.toml model --corner ff_hot --at temp=-20 -j 1``
     - 0.253
   * - ff_cold, with ff_hot's wiring
     - ``signoff sim signoff/orolinestore.toml model_hold --corner ff_hot --at temp=-20 -j 1``
     - 0.256
   * - sf_cold: fast NMOS, slow PMOS, 1.98 V, -20 C
     - ``signoff sim signoff/orolinestore.toml model_hold --corner sf_hot --at temp=-20 -j 1``
     - 0.296
   * - ff_low: fast, 1.62 V, 85 C
     - the model bench at ff_hot, its run at 1.62 V
     - 0.388
   * - sf_low: fast NMOS, slow PMOS, 1.62 V, 85 C
     - the model bench at sf_hot, its run at 1.62 V
     - 0.438

The shortest of the CI corners is 0.274 ns at ff_hot. ff_cold is shorter, 6 ps over the
0.25 ns DOUT minimum delay that the controller's flow takes, so it has a row of its own,
output_hold_time_cold, at ff_hot with the temperature at -20 C. Its bench, model_hold,
runs the periphery deck alone (94 CPU seconds), because the whole model bench would also
run the access deck on the full macro, whose operating point at fast NMOS and -20 C takes
more than 20 CPU minutes. ss_hot and fs_cold were not run for tOH. Both have slow NMOS,
and the two CI corners with slow NMOS give the longest tOH (0.362 ns at ss_cold and
0.336 ns at fs_hot, each the shorter of its two supply ends).
