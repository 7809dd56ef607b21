March C- self-test
==================

rtl/mbist.sv tests the macro with March C- at the speed of the chip's clock, which also
clocks the macro. It waits for READY, runs the six March C- elements over the 128 words
on a solid background of 0x0000 and then on 0xFFFF, and reports whether every read
returned what was written, with the address and bit of the first that did not.

Ports
-----

==============  =========  =================================================================
Port            Direction  Function
==============  =========  =================================================================
clk             input      The chip's clock, 50 MHz, also on the macro's CLK
rst_n           input      Asynchronous reset, active low
start           input      A rising edge, sampled on clk, starts a run from IDLE or after done
done            output     High from the end of a run until the next start
fail            output     At least one read was wrong or unknown, or READY fell
fail_addr[6:0]  output     Address of the first wrong read
fail_bit[3:0]   output     Lowest wrong bit of that read
ready_lost      output     READY fell during the run, which then ended at once
WEN, WA, DIN    output     The macro's write port, from registers
REN, RA         output     The macro's read port, from registers
DOUT[15:0]      input      The macro's read data
READY           input      The macro's READY, through a two-flop synchroniser
==============  =========  =================================================================

Every macro input comes straight from a register on the rising edge, so it reaches the
pin a clock-to-q after the edge and stays there for the whole cycle. This is the hold that
the macro needs after its sampling edge.

Sequence
--------

After start the controller waits until the synchronised READY is high, so a start given
while the macro sleeps waits for the wake. The synchroniser costs two cycles, and the
first write reaches the macro at the sixth edge after READY rises, well after tWK. That is the slow route of finding DR19 of the design review, and a chip that
needs the 30 ns wake counts its first edge instead. Each pass then runs

====  ===========  =====================
M0    up           write 0
M1    up           read 0, write 1
M2    up           read 1, write 0
M3    down         read 0, write 1
M4    down         read 1, write 0
M5    down         read 0
====  ===========  =====================

where 0 is the background (0x0000 in the first pass, 0xFFFF in the second) and 1 its
inverse. The two ports work as in a line buffer. In the cycle in which word a is read,
the word read one cycle earlier is written, so the write port trails the read port by one
word and never meets it. Only the start of M3 would read word 127 in the cycle in which M2
writes it, and there the read waits one cycle. A pass takes 6 x 128 + 1 = 769 cycles.

The macro's read of word a at edge n is valid in DOUT until the next read, and the
controller compares it at edge n + 1. The comparison is written with case statements, so
that DOUT at X counts as wrong in simulation rather than slipping through an if. A run
whose synchronised READY falls, or goes to X, ends at once with fail and ready_lost.

From the edge that takes start to done is 1,542 cycles with READY already high (two passes
of 769, one to leave WAIT and three to drain the last read), 30.8 us at 50 MHz.

Testbench
---------

benches/selftest_tb.sv puts the controller around the model rtl/orolinestore.sv in
Icarus, with the typical corner's parameters. The macro's inputs arrive 0.5 ns after each
rising edge, as from the chip's registers, and SLEEP comes from a register that resets to
1. Every case starts from reset with the macro asleep, wakes it, and starts a run.
benches/selftest.sh compiles the testbench once, runs each case in a simulation of its
own, and prints ``selftest.failures`` (cases whose verdict was not the expected one) and
``selftest.reset_unknowns``. A case that does not compile, does not run or prints no
verdict stops the script with an error.

==============  ==================================================  ==========================
Case            What the testbench does                             Expected verdict
==============  ==================================================  ==========================
reset           counts unknown bits on every controller output,     0 unknown bits
                DOUT and READY two cycles after reset
clean           a plain run                                         pass, with 1,280 reads,
                                                                    1,280 writes and 1,024
                                                                    cycles with both
stuck0          forces word 77 bit 9 of the model's array to 0      fail at address 77, bit 9
stuck1          forces word 3 bit 14 to 1                           fail at address 3, bit 14
early_start     start while asleep, wake 20 cycles later            no access before READY,
                                                                    then as clean
vdd_low         VDD 1.55 V and VDDA 1.65 V for one cycle in M2      fail
vdda_high       VDD 1.9 V and VDDA 2.05 V for one cycle in M2       fail
x_address       WA[2] at X for one write                            fail
x_sleep         SLEEP at X for one cycle                            fail with ready_lost
x_clock         the macro's CLK at X for 2 ns of a low phase        fail
x_read_enable   REN at X for one read                               fail
==============  ==================================================  ==========================

The stuck bits are forced by the testbench into the model's packed array
(``force dut.array[16*addr + bit]``), so the product has no switch for them. The faults
of the last six cases are applied 300 cycles into the run, in the first pass's M2.

The model's parameter files (rtl/params/<corner>) are not in the repository yet, so every
run so far used a typical parameter file of our own that was not committed (tACC 3.7 ns,
tOH 0.4 ns, READY 10 ns after SLEEP falls). With it, ``signoff sim
signoff/orolinestore.toml selftest`` gave every case its expected verdict:
``selftest.failures = 0`` and ``selftest.reset_unknowns = 0``. The bench must be run
again once the model's own parameters are committed.

The planted fault tests/faults/fault_logic.patch drops the pass from the expected data,
so the second pass is compared against the first pass's background. On a patched copy
the clean and early_start cases fail and ``selftest.failures`` is 2.

Layout
------

flow/run.sh takes the controller through the kit's stock OpenROAD flow (ORFS) on
sky130hd with flow/config.mk and flow/constraint.sdc, and prints the worst setup slack at
the slow corner, the worst hold slack at the fast corner and the detailed router's
violations. The flow repairs and times the slow (ss, 1.60 V, 100 C) and fast (ff, 1.95 V,
-40 C) Liberty corners together, with a hold margin of 0.1 ns, and the constraints put a
5% derate on every delay. Its work area goes to the run's folder (build/flow by hand), so
nothing of it lands in git.

The macro's pins are modelled by port delays. Its setup (tSU 0.25 ns) and hold (tH
0.2 ns) become output delays of 0.25 and -0.2 ns on WEN, WA, DIN, REN and RA, with the
macro's clock pin taken as ideal. DOUT gets an input delay of 7 ns, the longest tACC, and
0.25 ns for hold, under the shortest tOH of the model's corners (0.27 ns at ff_hot).

=========================  ========  ============================================
Figure                     Value     Path
=========================  ========  ============================================
flow.setup_slack_ns        9.495 ns  DOUT[2] to fail_bit, slow corner
flow.hold_slack_ns         0.105 ns  ready_meta to ready_synced, fast corner
flow.route_violations      0
=========================  ========  ============================================

These figures come from ``signoff sim signoff/orolinestore.toml flow`` on 2026-12-24,
after DOUT got its hold delay. The routed block has 62 registers, 230 logic cells and 70
buffers from timing repair on a die of 104 by 104 um. That run took 140 CPU seconds. The
runs before it, with no hold delay on DOUT, gave 5.397 ns of setup slack, the same hold
slack and 85 repair buffers, and two of them by hand, with NUM_CORES=2 and NUM_CORES=1,
gave the same figures.

Run time
--------

Measured with ``/usr/bin/time`` on the 8-core machine, shared with other jobs:

=========  =========  ========================
NUM_CORES  Wall time  CPU time (user + system)
=========  =========  ========================
1          2.9 min    2.9 min
2          2.2 min    2.9 min
=========  =========  ========================

Global and detailed routing take most of it, and the flow peaks at 0.63 GB of memory.
The flow uses two cores unless NUM_CORES says otherwise. The selftest bench takes a few
seconds.
