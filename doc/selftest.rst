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
first write reaches the macro at the fifth edge after READY rises, well after tWK. That is
the slow route of finding DR19 of the design review, and a chip that needs the 30 ns wake
counts its first edge instead. Each pass then runs

====  ===========  =====================
M0    up           write 0
M1    up           read 0, write 1
M2    up           read 1, write 0
M3    down         read 0, write 1
M4    down         read 1, write 0
M5    down         read 0
====  ===========  =====================

where 0 is the background (0x0000 in the first pass, 0xFFFF in the second) and 1 its
inverse. In M1 to M4 each word takes two cycles, a read and then its write, and M0 and M5
take one cycle a word. No cycle carries both a read and a write. We gave up the overlap of
a line buffer here on purpose. With the write port one word behind the read port, the
write of word a shared its cycle with the read of word a + 1, so a write that disturbed
its neighbour after the read had sensed was written over in the next cycle and never
seen. The simultaneous read and write of the macro is covered by the function benches on
the transistors, not by the self-test.

A pass takes 128 + 4 x 256 + 128 = 1,280 cycles. From the edge that takes start to done is
2,564 cycles with READY already high (two passes of 1,280, one to leave WAIT and three to
drain the last read), 51.3 us at the datasheet's 50 MHz clock.

The macro's read of word a at edge n is valid in DOUT until the next read, and the
controller compares it at edge n + 1. The comparison is written with case statements, so
that DOUT at X counts as wrong in simulation rather than slipping through an if. A run
whose synchronised READY falls, or goes to X, ends at once with fail and ready_lost.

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

rst_n is declared without an initial value and goes from X to 0 at 0.05 ns, so the
controller sees a falling edge, and it is released after two cycles. From then on the
testbench counts unknown bits at every change of an output. It counts the controller's
46 output bits from 0.1 ns, and the model's DOUT and READY once its SLEEP and CLK are
known, because the model drives both to X before that by its own rules. DOUT may be X
between a read's edge and the arrival of its data, and data still X at the next edge
counts. ``selftest.reset_unknowns`` is the largest number of bits unknown at one time in
the reset and clean runs. A controller whose reset waits for a clock edge leaves its
outputs at X until 10 ns, so it fails.

==============  ==================================================  ==========================
Case            What the testbench does                             Expected verdict
==============  ==================================================  ==========================
reset           reset, then 20 cycles asleep, counting unknown      0 unknown bits
                bits
clean           a plain run, counting unknown bits                  pass, with 1,280 reads,
                                                                    1,280 writes, no cycle
                                                                    with both, 0 unknown bits
stuck0          forces word 77 bit 9 of the model's array to 0      fail at address 77, bit 9
stuck1          forces word 3 bit 14 to 1                           fail at address 3, bit 14
couple_40_41    a write to word 40 copies its bit 6 into bit 6 of   fail at address 41, bit 6
                word 41, 5 ns into the write cycle
couple_41_40    the same from word 41 into word 40                  fail at address 40, bit 6
couple_0_127    the same from word 0 into word 127, bit 11          fail at address 127,
                                                                    bit 11
couple_127_0    the same from word 127 into word 0, bit 11          fail at address 0, bit 11
early_start     start while asleep, wake 20 cycles later            no access before READY,
                                                                    then as clean
vdd_low         VDD 1.55 V and VDDA 1.65 V for one cycle in M1      fail
vdda_high       VDD 1.9 V and VDDA 2.05 V for one cycle in M1       fail
x_address       WA[2] at X for one write                            fail
x_sleep         SLEEP at X for one cycle                            fail with ready_lost
x_clock         the macro's CLK at X for 2 ns of the low phase      fail
                after a read
x_read_enable   REN at X for one read                               fail
==============  ==================================================  ==========================

The stuck bits are forced by the testbench into the model's packed array
(``force dut.array[16*addr + bit]``), so the product has no switch for them. The coupling
cases watch the macro's write port from outside. 5 ns after an edge that writes the
aggressor word, the testbench forces the whole array to a copy in which the victim's bit
holds the bit just written, and releases it at once, so the array keeps that value until
the model writes the victim again. A write of 1 sets the victim's bit and a write of 0
clears it. The 5 ns lie past tACC, so a read of the victim in the same cycle would return
its old value. Words 40 and 41 are neighbours in the middle of the array, and words 127
and 0 are neighbours across the end of an element, where one element's last word meets
the next element's first. The faults of the last six cases are applied about 300 cycles
into the run, in the first pass's M1, at the next cycle that carries a write (x_address,
x_clock) or a read (x_read_enable).

Recorded runs
-------------

Each of these runs is ``signoff sim signoff/orolinestore.toml selftest --corner tt -j 1``
on the model with the committed tt parameters.

=========================================  =========  ==============  =====================
Controller                                 failures   reset_unknowns  Cases that missed
=========================================  =========  ==============  =====================
rtl/mbist.sv                               0          0
the earlier controller (commit 24fa04f),   4          0               couple_40_41,
write port one word behind the read port                              couple_41_40, clean,
                                                                      early_start
rtl/mbist.sv with its reset made           0          46
synchronous (a copy outside the project)
rtl/mbist.sv with fault_logic applied      2          0               clean, early_start
=========================================  =========  ==============  =====================

The earlier controller ran the new testbench unchanged. It missed both coupling cases
between words 40 and 41 and reported no failure in either, because the read of the
victim shared its cycle with the aggressor's write and the victim was written over in the
next cycle. It caught the pair 0 and 127 in both orders, where the victim is read long
after the aggressor is written. Its clean and early_start cases missed only the count of
cycles with both ports, 1,024 where the testbench now expects none. The synchronous copy
has ``always_ff @(posedge clk)`` in place of ``always_ff @(posedge clk or negedge rst_n)``
in its two register blocks. Every one of its 46 output bits is X from 0.1 ns until the
first edge at 10 ns, and the old reset test, which counted once two cycles after reset,
gave 0 unknown bits on a synchronous copy of the earlier controller. The planted fault
tests/faults/fault_logic.patch drops the pass from the expected data, so the second pass
is compared against the first pass's background. Its row is the patched copy run with the
same command, not the sign-off's own fault check.

With the controller in rtl/mbist.sv, the early_start case prints 99.5 ns from SLEEP
falling at the pin to the edge at which the macro takes the first write. SLEEP falls
0.5 ns after an edge, READY rises 4.65 ns later (the tt parameters), and the first write
comes at the fifth edge after that.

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
flow.setup_slack_ns        9.789 ns  DOUT[5] to fail_bit[0], slow corner
flow.hold_slack_ns         0.108 ns  ready_meta to ready_synced, fast corner
flow.route_violations      0
=========================  ========  ============================================

These figures come from ``signoff sim signoff/orolinestore.toml flow --corner tt -j 1``
on the controller in rtl/mbist.sv. The routed block has 54 registers, 205 logic cells, 69
buffers from timing repair and 8 clock buffers and inverters on a die of 98 by 98 um.

Run time
--------

The flow run above, measured with ``/usr/bin/time`` on the 8-core machine shared with
other jobs, took 1.4 min of wall time and 1.7 min of CPU time (user and system) with the
default NUM_CORES=2, and peaked at 0.65 GB of memory. Global and detailed routing take most
of it. The selftest bench took 4.4 s of CPU time.
