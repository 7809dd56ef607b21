Design review
=============

The design review of the plan worked concrete cases through the plan before design, and
kept each fault that a failing case could show (DR1 to DR18). A second reading of the plan
and the specification added the cases R1 to R3, and a reading of the first whole circuit
and its benches added the L cases, and a reading of the built specification added the T
cases. This table keeps the findings that bear on
what is built, each with its failing case, its severity, the fix that is in the design and
the run that covers it. The DR and R rows name runs of the first whole circuit, on the
schematic, and the model and self-test benches of the landing that built them
(doc/model.rst, doc/selftest.rst). The L rows give figures from the whole ``signoff run`` of 2026-12-24, in
which the bitcells are the drawn ones, extracted, and the periphery is schematic. The T rows
give figures from the whole ``signoff run`` in the ``.ci/run`` of 2026-12-25 on a clean clone
of commit 58c4015, on the same split of drawn and schematic blocks, with each corner's own
wiring. The README's results table gives the later run of commit afc0cd8, whose device
bypass moved the access times by at most 7 ps and the model's agreement with them (L5).

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Back-to-back writes: the next cycle's address and data reach the decoder and the write
       drivers while the current wordline is still on, so one row ends with both bitlines low
       and another row gets a wordline pulse.
     - serious
     - The input latches open on the internal precharge phase PCH, which starts only after
       the wordlines and write drivers are off. Benches launch every input 0.5 ns after the
       rising edge.
     - function bench: writes of 0x5555 and 0xAAAA to different rows in consecutive cycles,
       every corner.
   * - DR2
     - A header that never turns on still passes a wake test, because VDDP decays slowly and
       the periphery runs on its stored charge.
     - serious
     - An NMOS discharges VDDP in sleep, so every sleep ends with VDDP collapsed.
     - function bench (retention is counted only when VDDP fell below 0.1 V in sleep) and wake
       bench (starts from a discharged VDDP). The planted fault fault_header ties the gate
       of the first header stage to VDD, so VDDP is never charged, and must fail wake_time.
   * - DR3
     - In sleep VDDP floats to mid-rail and the always-on power-good detector conducts, over
       the sleep-current limit.
     - serious
     - The VDDP discharge, and a series NMOS gated off by SLEEP in the detector's pull-down.
     - sleep bench: prints VDDP and the detector's current in the sleep steady state, 54 uV
       and 0.3 pA at tt and 85 C.
   * - DR4
     - Nothing stops an access before VDDP is up, so a write is lost under the wordline
       clamps.
     - serious
     - READY output, tWK = 15 ns guaranteed at ss_cold, a model that returns X for an early
       access.
     - wake bench: a READY still low at the first edge counts as a failure. Model bench
       (row model_rules, every corner): a read and a write 5 ns after SLEEP falls and a read
       at 14.5 ns give X. Self-test bench: a start before READY waits for it.
   * - DR5
     - The model gives good data on bad supplies and ignores X inputs.
     - serious
     - X on DOUT outside 1.62 to 1.98 V, X into every word that an X address or enable can
       reach, DOUT 0 in sleep.
     - model bench (row model_rules, every corner): VDD at 1.55 and 2.05 V, the rails 0.28 V apart
       while awake, WEN at X, a write address with an X or a Z bit, DOUT 0 in
       sleep and after the wake. Self-test bench: VDD low, VDDA high and an X address each
       make the controller report a failure.
   * - DR6
     - The keeper is missing from the read budget and the model, and its bounds are set at
       the wrong corners.
     - serious
     - Keeper at most a tenth of the read current at fs_hot and at least ten times the
       leakage at sf_hot; budget and model use the read current less the keeper's.
     - leakage bench prints the keeper current beside the read current (rows keeper_share at
       fs_hot, keeper_hold at ss_cold, fs_hot and sf_hot, see L3). The model takes I_READ
       and I_KEEP from block runs at each corner, and its access time is within 1.9 to 3.1%
       of the transistors' (row model_access_agreement, doc/model.rst). The planted fault
       fault_circuit_model (a keeper several times stronger) fails keeper_share and moves
       both access times by about 0.12 ns at tt.
   * - DR7
     - The hardest write corner (slow NMOS, fast PMOS) was never simulated, because the
       kit's fs section is the opposite of its header comment.
     - serious
     - fs_hot and sf_hot corners; the cell is sized for 150 mV mean less 3 sigma at fs_hot.
     - every bench whose rows name every corner runs at fs_hot; write_margin at fs_hot with
       mismatch (row write_margin_fs_hot).
   * - DR8
     - A write of 0x5555 or 0xAAAA to another row pulls both write bitlines beside a read
       bitline down during a read of 0 and can flip it.
     - serious
     - Each RBL runs between VSS and VDDA lines, coupling at most 5% of its capacitance,
       carried as capacitors to the neighbouring WBLB and WBL in the array netlist.
     - function bench: a read of 0 on column 14 while 0x5555 and then 0xAAAA are written to
       row 127, every corner.
   * - DR9
     - A header switched on at once draws a few hundred milliamperes and dips VDD by 0.2 V or
       more through the package resistance.
     - minor
     - Two-stage header: a first stage, then the main stage turned on by power-good.
     - wake bench prints the peak supply current of the wake (ipeak_ma), held to 20 mA at
       ff_hot by row wake_peak_current (see L4).
   * - DR10
     - Back-to-back reads of 1 drop DOUT for a few nanoseconds after the edge, and after a
       wake the output latches hold random data.
     - minor
     - The output latches are reset while the clamps are on; tOH in the datasheet; model X
       between tOH and tACC; benches start DOUT at the opposite value.
     - access bench (a read of 1 after a read of 0) and wake bench (a read of 1 after the
       reset). tOH is a model parameter from block runs at each corner (0.27 to 0.58 ns) and
       is in the datasheet. Model bench: DOUT keeps its old data until tOH, is X from tOH to
       tACC, and holds the new word after it.
   * - DR11
     - The input latches close 0.1 to 0.15 ns after the edge at ff_hot, and no setup or hold
       time at the pins is checked anywhere.
     - minor
     - tSU and tH in the datasheet from a bench, and model timing checks that make the
       memory X.
     - setup_hold bench at every corner, rows setup_time (tSU = 0.25 ns) and hold_time
       (tH = 0.2 ns): hold needs 0.077 ns at ff_hot and 0.120 ns at fs_hot against the
       0.5 ns launch (doc/setup_hold.rst). Model bench: a write address that moves inside
       tSU and a data bit and a read address that move inside tH give X.
   * - DR12
     - The access time of a read of 0 measured only the latch opening.
     - minor
     - A read of 1 is timed after a read of 0, and a read of 0 against 127 ones fails if DOUT
       is not 0 from the access time until the latch closes.
     - access bench, both backgrounds, every corner; readmc bench with mismatch.
   * - DR13
     - A full-macro run of 5,000 devices takes 14 to 24 CPU minutes, over the CI aim.
     - minor
     - Backgrounds by initial condition, patterns no longer than needed, and the run time of
       every bench reported.
     - README, table of CPU time at tt. The function bench took 24.5 CPU minutes with the
       default solver, and 12.4 with KLU (failure note on the function bench's CPU time).
   * - DR14
     - The power bench could under-measure: only row 127 has 16 real read ports, and the
       bench's drivers could share the macro's supply.
     - minor
     - Power on row 127 only; the bench's cells on a supply of their own.
     - power bench.
   * - DR15
     - The kit generators' defaults push the bitcell well past 20 um2.
     - minor
     - The tile script turns the guard ring and double gate contacts off.
     - the tile's area, 15.3 um2 a cell (doc/tile.rst).
   * - DR16
     - A wake with CLK high releases the clamps onto write-enable latches that powered up at
       random, and a random row is written.
     - serious
     - The WEN and REN latches are held reset until READY and load the pins only in the next
       precharge phase.
     - wake_high bench: CLK high through the wake, the WEN latch and the write latches aimed
       at row 127 with the opposite data while VDDP ramps (row wake_clock_high and its
       planted fault, see L1).
   * - DR17
     - At 1.62 V the kit's NMOS slows and its PMOS speeds up with heat, so the hot end, not
       the cold one, bounds the keeper and the write.
     - serious
     - fs_hot replaces the cold skewed corner; keeper bound and write sizing are set there.
     - every row at fs_hot where its rows name every corner; keeper_share and
       write_margin_fs_hot at fs_hot.
   * - DR18
     - The model reads SLEEP = X as awake and REN = X as idle.
     - serious
     - SLEEP or CLK at X or Z makes READY, DOUT and every reachable word X; REN at X makes
       DOUT X.
     - model bench (row model_rules, every corner): SLEEP at X and CLK at Z make READY,
       DOUT and the word under an enabled write X, and REN at X makes DOUT X. Self-test
       bench: SLEEP, CLK and REN at X each make the controller report a failure.
   * - DR19
     - A READY that passes a two-flop synchroniser at 50 MHz puts the first access at 60 ns,
       past the 30 ns wake.
     - minor
     - The datasheet says that the 30 ns wake needs a counted first edge between tWK and
       30 ns less tACC, and that READY is a status output.
     - datasheet, section Wake. The wake bench uses a counted first edge at tWK. The
       self-test bench's early_start case gives 99.5 ns from SLEEP falling to the
       controller's first access, through its two-flop synchroniser (doc/selftest.rst).
   * - DR20
     - The power-good detector trips near 55% of VDD at ss_cold and the main stage then
       turns on at full current.
     - minor
     - The main stage's gate is slewed, and the wake bench prints the peak supply current
       against a 20 mA budget.
     - wake bench, row wake_peak_current (see L4).
   * - DR21
     - Sleep entry could lock up with the main stage fighting the VDDP discharge.
     - minor
     - The main stage's gate follows power-good, not SLEEP, and the discharge turns on only
       after both header gates are high.
     - sleep bench prints VDDP in the sleep steady state: 54 uV at tt and 85 C.
   * - DR22
     - The worst coupling pattern on RBL14 depends on the track order.
     - minor
     - The function bench writes both 0x5555 and 0xAAAA during the read of 0.
     - function bench, every corner.
   * - DR23
     - A CI time limit that the specification does not have.
     - minor
     - 30 minutes is an aim, not a limit.
     - README, table of CPU time and the wall time of the whole run.
   * - R1
     - A short CLK high time closes the output latch before a slow 1 arrives, and DOUT stays
       0, while a model with no pulse-width check returns 1.
     - serious
     - Minimum CLK high and low times in the datasheet, covering the access time and latch
       closing, and the full precharge.
     - function bench runs at both minimums at every corner; the access bench runs with the
       minimum high time and counts a bit that arrives after the latch closes as a failure.
       Model bench: a CLK high of 7 ns and a CLK low of 5 ns make DOUT and the written word
       X.
   * - R2
     - VDDA may sit 360 mV above VDD within their ranges, where a write at fs_hot fails, and
       the model stores the word.
     - serious
     - VDDA within 0.2 V of VDD while awake; wider access devices in the cell.
     - write_margin and access benches at both ends of the allowed difference (rows
       write_margin_vdda_high, read_access_vdda_high, read_access_vdda_low). Model bench:
       rails more than 0.2 V apart while awake make DOUT and the written word X, and do not
       in sleep.
   * - R3
     - Mismatch in the accessed cell, the keeper and the sense inverter can push a few of the
       2,048 cells past the 7 ns access time, and no run shows it.
     - serious
     - A fixed-seed mismatch run of the critical column's read: 30 samples at ss_cold and
       fs_hot, the accessed cells, keeper, sense inverter and latch each with their own draw,
       the other 127 cells at 0 and then at 1 (since L5 as one read-port pair with m, which
       shares one draw). Mean plus 3 sigma of RWL to DOUT is held to
       5.4 ns, which is 7 ns less the 1.6 ns budget of CLK to RWL, and a read of 0 against
       127 ones must hold DOUT at 0 until the latch closes.
     - readmc bench (rows read_column_mismatch and read_zero_mismatch); access bench (row
       wordline_time, every corner).
   * - L1
     - The clock-high wake case set the enable and write latches by initial condition while
       VDDP was 0 V. The charge drained and every latch powered up at 0, so the case gave 0
       lost bits even with the enable latches' reset device removed.
     - serious
     - A bench of its own (wake_high) aims the WEN latch at 1 and the write address and data
       latches at row 127 with the inverse of its data, by a 5 uA current in a window of VDDP
       from 0.5 to 1.2 V. It fails itself if a latch without a reset misses its aim, counts
       every write wordline that passes 0.1 VDD before the read, and reads row 127 back.
     - wake_high, ss_cold (row wake_clock_high): 0 lost bits, WEN latch at most 11 mV; at
       fs_hot, run once on the schematic cell, 0 and 18 mV. The function bench also checks
       every WWL through its sleep and wake (at most 15 mV at every corner). The planted fault that ties the reset device's gate to
       VSS gives 17 (WWL127 and all 16 bits of row 127), with the WEN latch at 1.62 V.
   * - L2
     - The droop window spanned the accessed cell's RWL edge, so the usual port's figure was
       the charge that its accessed cell takes from RBL at that edge, not leakage.
     - serious
     - The droop bench prints, for each port, the step across the RWL edge and the droop
       over the 10 ns after it, on a settled column and on one that has just read a 1 and
       been precharged for the shortest low time. The locked figures are the worse droop. A
       read of 1 against 127 zeros is timed for each port in the readport bench.
     - droop, every corner (rows rbl_droop_reconfigured and rbl_droop_usual): after a read
       of 1 the reconfigured port droops 21.3 to 29.3 mV in 10 ns and the usual one 0.38 to
       0.87 mV. Settled, the reconfigured port droops 0.05 to 0.31 mV with no step, and the
       usual one steps 1.3 to 2.2 mV. The two ports are compared in the read-port note.
   * - L3
     - The leakage rows took a DC point. After a read of 1 the 127 unaccessed cells recharge
       their inner nodes from RBL and draw 416 to 572 nA early in the next high phase, 200 to
       930 times their DC leakage. The keeper was only 7.1 to 8.4 times that current.
     - serious
     - The leakage bench reads a 1 on a 128-cell column with the real sense block,
       precharges for the shortest low time, and takes the largest current that the 127
       cells draw in the next high phase, through a 0 V source of their own, less their
       junction charge and away from the control edges. The rows take the worse of that and
       DC. The keeper was shortened from l=1.5 to l=1.0. With the drawn cell the window fell
       to 215 at sf_hot, so the shortest CLK low time rose from 5 to 6 ns (failure note
       "Keeper window narrower with the drawn cell").
     - leakage: read_current_ratio 298 at ff_hot; keeper_hold 19.3 at ss_cold, 16.1 at fs_hot
       and 12.9 at sf_hot (row now at these three corners); keeper_window 272 at sf_hot;
       keeper_share 0.093 at fs_hot.
   * - L4
     - No run measured the wake inrush at the fast corner, where the header alone peaks at
       10.2 mA and the macro was estimated near the 20 mA budget.
     - minor
     - The wake bench prints ipeak_ma at ff_hot, and a row of the project's own
       (wake_peak_current) holds it to 20 mA at ff_hot with the temperature at -20 C, which
       draws more than 85 C.
     - wake, ff_hot at -20 C (row wake_peak_current): 18.3 mA. On the schematic cell, run
       once: 17.8 mA at ff_hot, 85 C, and 8.0 to 15.8 mA at the other corners. With each
       corner's own wiring (``signoff sim signoff/orolinestore.toml wake --corner ff_hot``,
       2026-12-25): 18.16 mA at -20 C and 17.45 mA at 85 C. The waveform of the -20 C deck
       of the ``.ci/run`` of 2026-12-25, run again by hand with its vectors written out,
       shows two peaks: 7.0 mA at 3.6 ns while the first stage charges VDDP, and 18.2 mA at
       5.03 ns, 1.8 ns after SLEEP falls, when the bitlines' precharge opens and VDDP dips
       from 1.90 to 1.79 V. The precharge, not the header's ramp, sets the peak.
   * - L5
     - A whole sign-off run took 181 CPU minutes, about 90 of the 120 that CI may take on a
       2-core machine, before the tile and the other new benches. The job count followed
       the cores alone, and a run beside other work was killed for memory.
     - minor
     - JOBS is capped by free memory at 4.5 GB a job. The full-macro decks go straight to
       gmin stepping. Setting Q alone by initial condition was tried and dropped, because
       the operating point then failed at some cold corners (failure note "Operating point
       that leaves stored cells flipped"). The access deck reads in two cycles with a
       0.1 ns step cap. The function pattern writes one word and reads
       another in each cycle, reads three rows after the wake, and checks every WWL through
       the sleep instead. readmc keeps the accessed cells and lumps the other 127 as one
       read-port pair with m. The runs that the model and the review's repairs
       added brought the whole run back to 117 to 123 CPU minutes; since commit afc0cd8 the
       full-macro timing decks and the model's periphery deck take ngspice's device bypass
       (a fifth less CPU time, access times within 7 ps), which the sleep deck and the column
       decks leave off because it moved the leakage figures (failure note "Device bypass
       moves a column's leakage figures"), and the model bench runs the access deck's
       background of ones alone, its like-for-like case. Tried by hand on copies of the CI
       decks on 2026-12-25 and dropped: a 0.2 ns step cap on the access deck (12% less CPU,
       but the background of zeros' access time moved 53 ps), a 1 ns cap on the function deck
       (5% less), ngspice's itl4 at 20 on the function deck (no change: its rejected steps are
       truncation error), 0.1 ns caps on the leakage and droop decks (one 6% slower, one 20%
       quicker, with figures to be checked), and ``alter`` of a background source in place of
       ``alterparam`` and ``reset`` between the access deck's two runs (7 CPU s slower, though
       it skips one reading of the netlist). About 11 to 13 of each full-macro run's 17 s of
       reading is ngspice's subcircuit and parameter expansion, which did not shrink when the
       array's wire-load expressions were made constants in a copy.
     - The README's run-time table: .ci/run on a clean clone took 93 CPU minutes and 26
       minutes of wall time at four jobs before the model and the repairs, 117 and 123 CPU
       minutes after them (commits 8ec2cfc and 58c4015), and 97.3 CPU minutes (5,536 s user,
       303 s system) and 29 minutes 19 s of wall time on a clean clone of commit afc0cd8,
       within the 100 of this finding, but 110.2 CPU minutes and 32 minutes 45 s in a second
       run of the same sources (commit d57e09e, documents only), in which every bench ran
       slower with the load of the machine. Open: the 100 is not held in every run.
   * - T1
     - The model's access time fell as VDD fell, because only the swing C_RBL (VDD - V_M)
       followed VDD and every other figure stayed at the corner's supply. With ff_hot's
       figures at 1.62 V the model read 1.443 ns against 2.43 ns on the transistors at that
       crossing (41% fast), and the agreement row ran only at each corner's own supply.
     - serious
     - The model bench runs its column, sense and periphery blocks at 1.62 V and 1.98 V with
       VDDA equal, at the corner's process and temperature, and the model interpolates every
       supply-dependent figure between the two ends (C_RBL and I_READ against VDDA, the rest
       against VDD).
     - model bench: model_tb checks tACC at 1.62, 1.8 and 1.98 V and tOH at both ends
       against the block figures, and that tACC falls as VDD rises (model_rules, 0 at every
       corner); model_access_agreement 3.095% at tt, 0.311% ss_cold, 0.586% ff_hot,
       2.971% fs_hot, 0.218% sf_hot (limit 10%); model_access_mid_supply at ff_hot,
       1.8 V, 0.714% (model 1.909 ns against 1.895 ns on the transistors). Before the
       per-corner wiring, ff_hot's figures at 1.62 V gave 2.337 ns against the crossing's
       2.43 ns, 3.8% fast (doc/model.rst).
   * - T2
     - signoff extracts the drawn cells at Magic's nominal style at every corner, and the
       typed-in wire loads were typical constants, so ss_cold and fs_hot ran with nominal
       wiring where the kit's high style gives RBL 0.623 fF a cell against 0.468.
     - serious
     - ``make wiring`` extracts the tile at the kit's nominal, hrhc and lrlc styles into
       spice/wiring.txt. Every typed-in wire load takes its line's ratio as a .param of the
       corner (hrhc at ss_cold and fs_hot, lrlc at ff_hot and sf_hot, 1 at tt), each line of
       the drawn cells gets (ratio - 1) times its nominal wiring, and the periphery's wires
       take the widest ratio of the tile's unshielded lines. Q and QB, inner nodes of the
       extracted cell, stay nominal. The tile's RBL rows take the same RBL ratio.
     - access 4.857 ns at ss_cold and 3.518 ns at fs_hot (stretch of 5 ns met);
       wake_peak_current 18.16 mA at ff_hot, -20 C; supply_power 440.7 uW at tt;
       rbl_cap_per_cell 0.994 fF at ss_cold, 0.974 at tt, 0.931 at ff_hot
       (doc/tile.rst).
   * - T3
     - The write port trailed the read port by one word, so a write to word a shared its
       cycle with the read of its neighbour, and a coupling fault that flips the neighbour
       after the sense was never seen (aggressor 40, victim 41, and the reverse).
     - serious
     - Each March element reads a word in one cycle and writes it in the next, so no cycle
       carries both ports: 2,564 cycles from start to done, 51.3 us at 50 MHz.
     - selftest bench (row logic_bench): the coupling cases 40 to 41, 41 to 40, 0 to 127 and
       127 to 0, each with the victim's bit changed 5 ns into the aggressor's write cycle,
       are flagged at the victim's address and bit. The overlapped controller missed both
       40 and 41 cases on the same bench (doc/selftest.rst).
   * - T4
     - No check compared the committed model parameters with fresh block runs, and
       ``make model`` did not follow the layout, so the planted keeper fault left the
       committed files unchanged while CI passed.
     - serious
     - ``make test`` remakes the five parameter files from the block runs into build/model
       before ``signoff run``, five [[rebuilt]] entries hold the committed files equal to
       them, and ``make model`` follows the tile's script, the wiring table, the netlists
       and the configuration. Icarus runs in the bench's run folder with its include list
       checked.
     - rebuilt, 5 of 5 parameter files equal to their rebuilds; the fault
       fault_circuit_model_parameters, caught by the fs_hot
       entry, as well as fault_circuit_model by keeper_share.
   * - T5
     - The flow's hold timing rests on a DOUT minimum delay of 0.25 ns, and no row held the
       output hold time to it. The fast, cold crossing was never run.
     - minor
     - Rows output_hold_time (every corner, the shorter of the two supply ends) and
       output_hold_time_cold (ff_hot at -20 C, a bench of the periphery run alone).
     - model bench: output_hold_time 0.274 ns at ff_hot, the shortest, up to 0.363 ns at
       ss_cold; model_hold at ff, 1.98 V, -20 C: 0.256 ns (at least 0.25).
   * - T6
     - The reset test declared rst_n at 0 with no edge and counted unknown outputs at one
       instant, so a controller with a synchronous reset passed it.
     - minor
     - rst_n goes from X to 0 at 0.05 ns and is held two cycles, and unknown bits are
       counted at every change, on the controller from 0.1 ns and on the model once its
       SLEEP and CLK are known.
     - selftest bench (row logic_reset): 0. A copy with the reset made synchronous gave 46
       unknown bits (run recorded in doc/selftest.rst); fault_logic is still caught by
       logic_bench.
   * - T7
     - readmc read its 0 in the first cycle, on a column that the operating point had
       settled, and the access bench timed only DOUT rising, so the read of 0 just after a
       read of 1 met no mismatch run and no timing.
     - minor
     - readmc reads a 1 from row 0 and, in the next cycle, the 0 of row 127 against 126
       ones. The access bench reads 1, 0 and 1 from rows 125, 126 and 127 against each
       background, and tacc_ns is the worse of DOUT rising and falling.
     - readmc (row read_zero_mismatch): 0 failing samples of 60 at ss_cold and fs_hot.
       access: DOUT falls 0.689 ns after CLK
       against 4.857 ns for the rise at ss_cold.
   * - T8
     - WWL and RWL run side by side in m3, 0.674 fF a cell, so a read kicks the same row's
       held-low WWL.
     - minor
     - Open. The m3 tracks go to the order RWL, supply, WWL, supply when the cell is
       redrawn with the drawn column periphery, which moves every line's wiring at once.
     - Not covered yet. Until then the coupling is in the extracted cells of row 127 and
       column 14 and in the tile's wiring table.
   * - T9
     - The storage nodes are not balanced: Q carries 2.15 fF of wiring against 0.86 fF on
       QB (spice/wiring.txt, nominal style).
     - minor
     - Open, with T8: AX1 mirrored or Q routed in li under the cell.
     - Not covered yet. write_margin writes both polarities on the extracted cell
       (440.2 and 630.8 mV, 3 sigma of 50 samples, at ss_cold).

Lesser items of the same reading
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Case
     - Fix
     - Covered by
   * - The write margin took WWL and the write driver's rail from the ideal supply, without
       the header drop that the plan budgets.
     - WWL and the write drivers sit on VDDP behind the header, with the peak periphery
       current of a write (5.1 mA, from the power bench) drawn from VDDP.
     - write_margin, write_margin_fs_hot and write_margin_vdda_high: 440.2 mV at ss_cold,
       302.9 mV at fs_hot, 205.8 mV at fs_hot with VDDA 1.82 V (limit 150 mV).
   * - The tile's RBL capacitance was taken over 0.7 V, while the sense trips 0.84 V below
       the rail at ss_cold.
     - The tile bench ramps RBL to each corner's sense trip, the rail less the model's V_M.
     - rbl_cap_per_cell: 0.994 fF at ss_cold against 1 fF, 0.974 at tt, 0.931 at ff_hot
       (failure note "RBL capacitance over the swing to the
       sense trip").
   * - The RBL coupling that the array put on WBL belongs, by the extraction, to RWL and WWL.
     - The load cells' coupling goes to their own RWL, WWL and WBLB, one capacitor a cell,
       and the drawn cells carry their own.
     - spice/array.py, from spice/wiring.txt.
   * - fault_header tied off both header stages, two slips in one fault.
     - It ties the first stage's gate to VDD alone. With the main stage's alone tied off,
       the first stage still carries a read at ss_cold in 19.6 ns, so that slip would not
       be caught by wake_time and is not the planted one.
     - wake_time in the fault's copy, a wake of 997 ns at ss_cold (run on a patched copy).
   * - The model kept its data when SLEEP rose 1 ns after a write, against the datasheet's
       quiet cycle before sleep.
     - SLEEP rising from awake without CLK low and WEN and REN low and unchanged for 14 ns
       makes every word X.
     - model bench, three sleep-entry cases of model_tb (model_rules).
   * - Stale text: the self-test note's paragraph on missing parameter files, the
       datasheet's wake through the synchroniser with no run, figures that two documents
       gave differently.
     - Removed, or replaced by the figure of a named run.
     - doc/selftest.rst, doc/datasheet.rst, the README.
   * - The tile's picture is too small to read a cell in.
     - Open. A picture of one cell with its devices named comes with the redrawn cell of T8
       and T9.
     - Not covered yet.
   * - Supply power and tOH did not name the data or the DOUT load: all ones exceed 500 uW;
       a lone D pin gives tOH under 0.25 ns.
     - Named: checkerboard data; 20 fF and a D pin.
     - Documents; no bench.
