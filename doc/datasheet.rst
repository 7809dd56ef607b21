orolinestore datasheet
======================

orolinestore is a 128-word by 16-bit two-port SRAM for SKY130 at a 1.8 V core supply. One
port writes and the other reads, both on the rising edge of one clock, and a write and a read
of different words may share a cycle, as a line buffer needs. Between frames SLEEP turns the
periphery off with a PMOS header while the array keeps its own rail (VDDA) and its data. The
macro answers a read within 30 ns of leaving sleep.

Every figure below names the run that made it and what it was simulated on. "Extracted
cells" means the drawn bitcells extracted from the tile's layout, with the periphery and
the bench devices as schematic. "Schematic" means a block bench on schematic devices.
"Model" means rtl/orolinestore.sv with the parameter file of the corner. The CI run is the
whole ``signoff run signoff/orolinestore.toml`` in ``.ci/run`` on a clean clone of commit
58c4015 on 2026-12-25, with each corner's own wiring, which runs the model and setup_hold
benches at every corner as well. Figures from other runs name their own date. The
``.ci/run`` of commit afc0cd8 later that day, which turned on ngspice's device bypass in the
full-macro timing decks, moved the access times by at most 7 ps (4.850 ns at ss_cold, 2.591
ns at tt) and the read energy from 6.62 to 6.66 pJ, and left the other figures here as they
are at the precision given; the README's results table gives that run's figures.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - CLK
     - input
     - Clock. Both ports sample their pins on the rising edge. The high phase is the
       access, the low phase the precharge.
   * - WEN
     - input
     - Write enable, active high.
   * - WA[6:0]
     - input
     - Write address.
   * - DIN[15:0]
     - input
     - Write data.
   * - REN
     - input
     - Read enable, active high.
   * - RA[6:0]
     - input
     - Read address.
   * - DOUT[15:0]
     - output
     - Read data. It keeps the last read until tOH after the next read's edge, is valid
       tACC after that edge and holds until the next read. It is low in sleep, and after
       a wake until the first read.
   * - READY
     - output
     - Low in sleep. It rises once VDDP is good and the bitlines are precharged after a
       wake, within tWK of SLEEP falling.
   * - SLEEP
     - input
     - High turns the periphery off. The array keeps its data.
   * - VDD
     - supply
     - Periphery supply, gated inside the macro, and the always-on control.
   * - VDDA
     - supply
     - Array supply, never gated.
   * - VSS
     - ground
     - Common ground.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Min
     - Max
     - Note
   * - VDD, VDDA
     - 1.62 V
     - 1.98 V
     -
   * - VDDA - VDD while awake
     - -0.2 V
     - 0.2 V
     - Beyond it a write at fs_hot can fail (design review R2).
   * - Temperature
     - -20 C
     - 85 C
     -
   * - tCKH, CLK high
     - 8 ns
     -
     - Covers the access time and the output latch.
   * - tCKL, CLK low
     - 6 ns
     -
     - Covers the precharge, and the recovery of the unaccessed cells after a read of 1.
   * - tWK, SLEEP falling to the first rising edge
     - 15 ns
     -
     - CLK must stay low from SLEEP falling until that edge.
   * - Sleep entry
     -
     -
     - CLK, WEN and REN low for one cycle before SLEEP rises.
   * - DOUT load
     -
     - 20 fF
     - and one flip-flop D pin, as in every bench. A lighter load shortens tOH: with a D
       pin alone and no wire it is under 0.25 ns at ff_hot and at ff, 1.98 V, -20 C (a
       whole-macro run outside CI, extracted cells, not repeated in CI).

The plan gave a CLK low time of 5 ns. The drawn cell needs 6 ns, because after a read of 1
the inner nodes of the 127 unaccessed cells draw current from the precharged RBL while they
recover (failure note "Keeper window narrower with the drawn cell"). At 50 MHz the clock is
10 ns high and 10 ns low.

A read and a write of the same word in one cycle are not supported, and the model returns
X on DOUT for them. A line buffer reads address a one cycle before it writes it, so its
ports never collide.

Timing
------

tACC is measured from CLK at 50% to DOUT at 50%, against 127 cells at 0 and at 1. The
access bench reads a 1, a 0 and a 1 in turn, and tACC is the worse of DOUT rising in the
second read of 1 and DOUT falling in the read of 0. DOUT falls as soon as the output latch
opens, 0.69 ns after CLK at ss_cold (access bench, CI run, extracted cells), so the rising
edge sets tACC. tSU and tH are taken between the pins at 50% (setup_hold bench). The model's
figures come from block runs at each corner
(model bench).

.. list-table:: Timing at the CI corners
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - fs_hot
     - sf_hot
     - Source
   * - tACC, ns
     - 2.60
     - 4.86
     - 1.65
     - 3.52
     - 2.12
     - access bench, CI run, extracted cells (limit 7 ns)
   * - tACC of the model, ns
     - 2.68
     - 4.84
     - 1.64
     - 3.41
     - 2.12
     - model bench, model, within 3.1% of the transistors
   * - CLK to RWL, ns
     - 0.83
     - 1.27
     - 0.62
     - 1.06
     - 0.72
     - access bench, CI run, extracted cells (row wordline_time)
   * - tOH, DOUT with 20 fF and a D pin, ns
     - 0.311
     - 0.363
     - 0.274
     - 0.337
     - 0.304
     - model bench, schematic sense and output block, the shorter of the two supply ends (row output_hold_time, at least 0.25)
   * - tSU, worst pin, ns
     - 0.112
     - 0.163
     - 0.078
     - 0.100
     - 0.131
     - setup_hold bench, schematic (datasheet 0.25)
   * - tH, worst pin, ns
     - 0.087
     - 0.107
     - 0.068
     - 0.131
     - 0.068
     - setup_hold bench, schematic (datasheet 0.2)
   * - SLEEP falling to READY, ns
     - 4.88
     - 6.73
     - 4.05
     - 6.09
     - 4.51
     - model parameters (rtl/params), schematic header with its load, at the corner's VDD (tWK 15 ns)
   * - SLEEP falling to the first DOUT, ns
     - 17.7
     - 19.8
     - 16.6
     - 18.4
     - 17.1
     - model, tWK + tACC

The crossings of the ranges that CI does not run were run once with the access and wake
benches on 2026-12-24, with the typical wiring, before the per-corner wiring, and were not
run again since (doc/crossings.rst). None is slower than ss_cold. tSU and tH were not run at the
crossings. tOH was run at the fast, cold crossing (ff, 1.98 V, -20 C), where it is shortest:
0.256 ns from the model bench's periphery run (model_hold bench, row output_hold_time_cold),
against 0.274 ns at ff_hot.

.. list-table:: Timing at the crossings (extracted cells)
   :header-rows: 1

   * - Figure
     - ss, 85 C
     - fs, -20 C
     - ff, 1.62 V
     - sf, 1.62 V
     - ff, -20 C
     - sf, -20 C
   * - tACC, ns
     - 4.35
     - 3.45
     - 2.43
     - 3.25
     - 1.79
     - 2.28
   * - CLK to RWL, ns
     - 1.19
     - 0.98
     - 0.90
     - 1.05
     - 0.61
     - 0.72
   * - SLEEP to the first DOUT, ns
     - 19.0
     - 18.4
     - 17.3
     - 17.8
     - 16.7
     - 17.0

The datasheet's tSU is 0.25 ns and its tH 0.2 ns for every pin, the worst corner plus at
least 50 ps. The model makes an input that moves inside either window unknown, and the
setup_hold bench holds every corner to both figures (rows setup_time and hold_time).

Wake
----

SLEEP falling starts the wake. A small header stage charges VDDP and the bitlines, a
power-good detector turns on the main stage, and READY rises once the precharge is done.
The first rising CLK edge may come tWK (15 ns) after SLEEP falls, with CLK low until then.
A chip that counts that time reads within tWK + tACC, 19.5 ns at ss_cold on extracted cells
(wake bench, CI run), under the specification's 30 ns. READY is a status output for a chip
that cannot count. Through the self-test controller's two-flop synchroniser at 50 MHz the
first access reaches the macro 99.5 ns after SLEEP falls (selftest bench, case
early_start, model with the tt parameters), so the 30 ns wake needs a counted first edge
between tWK and 30 ns less tACC (design review DR19). The enable latches load the pins
only in a low phase of CLK after READY, so a wake with CLK held high starts no access.

.. image:: plots/wake.png

Power
-----

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - Energy per write cycle, row 127, tt
     - 11.0 pJ
     - power bench, CI run, extracted cells
   * - Energy per read cycle, row 127, tt
     - 6.6 pJ
     - the same run
   * - Power, a write and a read of row 127 in turn at 50 MHz, checkerboard data (half the
       bits read are 1), tt
     - 441 uW
     - power bench, CI run, extracted cells (limit 500 uW)
   * - Power, a line buffer that writes and reads different words in every cycle at 50 MHz, tt
     - 871 uW
     - linebuffer bench, ``signoff sim ... linebuffer --corner tt`` on 2026-12-24, extracted cells
   * - Sleep current, tt, 85 C
     - 1.44 uA
     - sleep bench, CI run, extracted cells (limit 5 uA)
   * - Peak VDD current in a wake, ff_hot at -20 C
     - 18.2 mA
     - wake bench, CI run, extracted cells (budget 20 mA)

Every read of a 1 discharges its RBL from the rail, so the power rises with the ones read,
and when every word written and read is 0xFFFF it is over the specification's 500 uW (a
whole-macro run outside CI, extracted cells, not repeated in CI).

A cycle's energy runs from its rising edge to the next, so it includes the precharge after
it. The write is over the plan's budget of 9 pJ, and the read is within its 7 pJ. The line
buffer's figure is a little high, because its reads toggle every DOUT in every cycle,
twice as often as random data would.

Read ports
----------

The macro's cell has the reconfigured 8T read port (the storage device on RBL, the
read-wordline device to VSS). doc/read_ports.rst sets it beside the usual port on the
same 128-cell column of drawn cells at every corner. In short, the two ports read a 1 within
12 ps of each other (readport bench, 2026-12-24), and in DC they leak alike at ff_hot and
sf_hot while the reconfigured port leaks 2.3 to 2.5 times as much at the other corners; after
a read of 1 the unaccessed cells of the reconfigured port draw 401 to 554 nA from the
precharged RBL while their inner nodes recover (droop bench, CI run), which sets the
keeper's lower bound and the CLK low time.

.. image:: plots/rbl.png

Area and the drawn tile
-----------------------

The bitcell is 5.9 by 2.6 um (15.3 um2) under the ordinary logic rules. The 16 x 16 tile
is 94.4 by 41.6 um. Its RBL carries at most 0.994 fF a cell (ss_cold, over the swing to the sense trip, with ss_cold's wiring) and
couples at most 4.3% of that to switching lines (``signoff run signoff/tile.toml``,
extracted tile). doc/tile.rst describes the layout.

.. image:: tile.png

The model
---------

rtl/orolinestore.sv is a timed model with real-valued VDD and VDDA for a chip's
simulations. Its access time is

    tACC = tCK_WL(VDD) + C_RBL(VDDA) (VDD - V_M(VDD)) / (I_READ(VDDA) - I_KEEP(VDD)) + tSO_DOUT(VDD)

where every term comes from block runs at the corner's process and temperature at 1.62 V
and 1.98 V, in rtl/params/CORNER/orolinestore_params.svh (``make model``), and is taken on
the straight line between the two at the model's rails. tOH and the delay of READY follow
VDD the same way, so the model's access time falls as VDD rises at every corner. Compile it
with that folder on the include path, for example
``iverilog -g2012 -I rtl/params/ss_cold rtl/orolinestore.sv``. doc/model.rst lists the
parameters and how each is measured.

The model drives X wherever the macro gives no guarantee:

.. list-table::
   :header-rows: 1

   * - Condition
     - What goes X
   * - VDD or VDDA outside 1.62 to 1.98 V, or more than 0.2 V apart while awake
     - DOUT, and the word a write in that cycle reaches
   * - VDDA below the retention voltage V_RET
     - every word
   * - DOUT between tOH and tACC of a read
     - DOUT
   * - A read and a write of the same word in one cycle
     - DOUT (the write lands)
   * - An access before tWK or before READY
     - DOUT, and the written word
   * - An input that moves within tSU before or tH after the edge
     - that input, so DOUT or every word that the write could reach
   * - CLK high under 8 ns or low under 6 ns
     - DOUT, and the written word
   * - X or Z on WEN or a write address bit
     - every word that the write could reach
   * - X or Z on REN
     - DOUT
   * - X or Z on SLEEP or CLK
     - READY, DOUT, and every word that an enabled write port could reach
   * - SLEEP rising while CLK is high, or less than 14 ns (tCKH + tCKL) after WEN or REN
       last changed, or with either of them high
     - every word

DOUT is 0 in sleep, as on the transistors. The model's bench runs one case for each line of
this table (model bench, row model_rules).

Self-test
---------

rtl/mbist.sv runs March C- over the 128 words, with a solid background and its inverse,
after READY has passed its two-flop synchroniser, and reports done, fail and the first
failing address and bit. Each word is read in one cycle and written in the next, so a
write that disturbs a neighbouring word is seen by that word's later read. A run takes
2,564 cycles from start to done, 51.3 us at 50 MHz (selftest bench, model with the tt
parameters). doc/selftest.rst describes it, its bench around the model and its OpenROAD
flow on sky130hd.
