# orolinestore

orolinestore is a 128-word by 16-bit two-port SRAM macro for the line buffer of a
duty-cycled image sensor on SKY130. One port writes the incoming pixel row while the other
reads the previous one; a read and a write to different words may share a cycle. Between
frames a PMOS header gates the periphery while the array keeps its own rail, and the macro
reads correctly within 30 ns of leaving sleep.

The array is an 8T cell whose read port is reconfigured: the storage transistor sits on the
read bitline (RBL) and the read-wordline transistor goes to ground, so a cell holding 0
leaves RBL behind an off device and a floating node instead of a leaking stack. Every block
is hand-written SPICE on the kit's nfet_01v8 and pfet_01v8 devices, with junction areas on
every device. The bitcell is drawn in Magic, and every macro and column bench simulates it
extracted; the periphery is still schematic, with estimated wire capacitance on every long
net.

## Block diagram

```
   WEN WA[6:0] DIN[15:0]     CLK      REN RA[6:0]             SLEEP
        |         |           |          |                      |
   +----v---------v-----------v----------v-----+          +-----v---------------+
   | ctrl: phases PCH, ACT, WE, ENW, ENR, OLE  |<--CLAMP--| header (always on)  |--> READY
   |       latches open in PCH; WEN/REN reset  |          | first + slewed main |
   +----+--------------+---------------+-------+          | stage, VDDP         |
        | WA latched   | RA latched    | DIN latched      | discharge, power-   |
   +----v-------+ +----v-------+       |                  | good detector       |
   | rowdec (W) | | rowdec (R) |       |                  +---------+-----------+
   | WWL clamps | | RWL        |       |                  VDD ->VDDP (gated periphery)
   +----+-------+ +----+-------+       |
        | WWL[127:0]   | RWL[127:0]    |
   +----v--------------v---------------|-----+
   | array: 128 x 16 8T cells on VDDA  |     |   critical column 14 and row 127 as cells,
   | reconfigured read port            |     |   the rest as kit-device loads
   +----+------------------------+-----|-----+
        | WBL, WBLB              | RBL |
   +----v----------+      +------v-----v-----+
   | wdrv x16      |<-----| rsense x16       |--> DOUT[15:0] (forced low in sleep)
   | precharge,    | DIN  | precharge, half  |
   | NMOS stacks   |      | keeper, skewed   |
   +---------------+      | inverter, latch  |
                          +------------------+
```

| File | Block |
|---|---|
| spice/bitcell.spice | 8T cell, reconfigured read port |
| spice/bitcell_usual.spice | 8T cell, usual read port, for the droop comparison only |
| spice/array.spice | critical column 14 (128 cells) and row 127 (16 cells), the others as loads; typed out by spice/array.py |
| spice/rowdec.spice | 2+2+3 predecoded static row decoder, wordline drivers, WWL clamps; typed out by spice/rowdec.py |
| spice/wdrv.spice | write-bitline precharge, equaliser and NMOS-stack write driver |
| spice/rsense.spice | RBL precharge, half keeper, high-skewed inverter, output latch with reset, DOUT isolation |
| spice/header.spice | two-stage header, VDDP discharge, power-good detector, clamps, READY |
| spice/ctrl.spice | phase generator and the PCH-transparent input latches |
| spice/orolinestore.spice | the macro's connections; typed out by spice/orolinestore.py |
| layout/tile.tcl | the drawn bitcell and usual-port cell, the 16 x 16 tile and the usual-port column (Magic, from the kit's device generators) |
| spice/tile.spice, spice/usual_column.spice | the tile's and the column's schematics for LVS; typed out by spice/tile.py |
| layout/wiring.tcl, layout/wiring.py | the tile extracted at the kit's nominal, hrhc and lrlc styles (`make wiring`), and the table of its wiring a cell |
| spice/wiring.txt | the tile's wiring a cell by line at the three styles and their ratios, from which every wire load takes its corner's factor; written by layout/wiring.py |
| spice/wiring.spice | the wire-load factors of the typical corner, which the decks read before signoff's own for the corner |
| rtl/orolinestore.sv | timed real-number model of the macro for a chip's simulations, with real VDD and VDDA and the X rules of the datasheet |
| rtl/params/CORNER/orolinestore_params.svh | the model's figures at each corner, from block runs; written by `make model` (benches/model.py) |
| rtl/mbist.sv | March C- self-test controller, synthesisable |
| flow/run.sh, flow/config.mk, flow/constraint.sdc | the controller through the kit's stock OpenROAD flow on sky130hd at 50 MHz |

The benches in benches/ are plain ngspice decks. The full-macro decks (function, access,
wake, wake_high, sleep, power) and the column decks (leakage, droop, readport, readmc) are
typed out by benches/stimulus.py, the tile's decks by benches/tile_rbl.py, the setup and
hold deck by benches/setup_hold.py, and all are committed beside their scripts;
write_margin.sp is written by hand. The model bench is benches/model.py, which runs the
model's block decks, the model with its Icarus testbench (benches/model_tb.sv) and the
access deck at one corner. The self-test bench is benches/selftest.sh around
benches/selftest_tb.sv in Icarus, and the flow bench is flow/run.sh.

doc/datasheet.rst is the macro's datasheet: pins, operating conditions, timing over the
corners and crossings, power, the read ports, the tile, the model's X rules and the
self-test, with its plots in doc/plots.

## The drawn tile

![16 x 16 tile](doc/tile.png)

The cell is 5.9 by 2.6 um (15.3 um2) under the ordinary logic rules, with no guard ring and
at most one gate contact a device. Every read port faces the same way, and each RBL runs in
m1 under a VSS strip in m2 with a VSS line beside it. The tile is 94.4 by 41.6 um
(3,936 um2 by its bounding box). Over the swing from its precharge to the corner's sense
trip, and with the corner's own RBL wiring, its RBL carries up to 0.994 fF a cell (ss_cold,
cells holding 1) against the 1.0 fF of its row, and couples at most 4.4% of that to
switching lines, from the extracted tile in `signoff run signoff/tile.toml` of the
`.ci/run` of 2026-12-25 (commit 58c4015). With the nominal wiring of signoff's extraction at
every corner, in the run of 2026-12-24, it read 1.017 fF at ff_hot
(doc/failure-tile-rbl-trip-swing.rst).

signoff extracts the drawn cells with Magic's default (nominal) style at every corner,
whatever the corner's cap says. The project's own per-corner wiring stands in for the
kit's high and low styles. `make wiring` extracts the tile at the nominal, hrhc and lrlc
styles into spice/wiring.txt, where RBL has 0.468, 0.623 and 0.382 fF of wiring a cell,
WBL 0.706, 0.860 and 0.596, WBLB 0.757, 0.951 and 0.710, WWL 2.622, 3.023 and 2.137 and RWL
1.903, 2.056 and 1.549. Every typed-in wire load, and each line of the drawn cells, takes
the hrhc ratio at ss_cold and fs_hot, the lrlc ratio at ff_hot and sf_hot and 1 at tt, as
.param values of the corners in signoff/orolinestore.toml and signoff/tile.toml. Q and
QB are inner nodes of the extracted cell, out of reach of a capacitor outside it, so they
keep their nominal wiring at every corner. No item fails or goes unjudged because of the
nominal extraction, so no pending row names it. doc/tile.rst gives the layout,
the wiring table, which lines take which factor, and how each figure was measured.

## Results

Every figure below comes from the whole `signoff run signoff/orolinestore.toml` in
`.ci/run` on a clean clone of commit afc0cd8 (2026-12-25), or from `signoff run
signoff/tile.toml` in the same run. That commit turned on ngspice's device bypass in the
full-macro timing decks and the model's periphery deck (design review L5, failure note
"Device bypass moves a column's leakage figures"); against the run before it (commit
58c4015, which repaired the findings T1 to T7 of the design review) the access times moved
by 7 ps at most and the read energy by 0.6%, as said below the table. The transistor figures were simulated with the drawn bitcells extracted and the
periphery and bench devices as schematic ("extracted cells"), or on the extracted tile
("extracted tile"), with each corner's own wiring. signoff's own table words every
transistor row of the macro "met on the schematic", because the macro's other blocks have
no layout; the run's cells.spice holds the extracted bitcells. Mismatch rows give mean less
(or plus) 3 sigma over fixed-seed samples.

| Row (specification or the project's own) | Limit | Figure | Where |
|---|---|---|---|
| function_typical and function_corners: wrong bits in checkerboard, inverse, simultaneous read/write, sleep/wake retention | 0 | 0 at every corner | extracted cells |
| read_access_time, CLK to DOUT, worse of both backgrounds and of DOUT rising and falling | <= 7 ns | 4.85 ns ss_cold, 3.52 fs_hot, 2.59 tt, 2.12 sf_hot, 1.65 ff_hot; DOUT falling at most 0.69 ns | extracted cells |
| read_access_time_stretch | <= 5 ns | 4.85 ns ss_cold, met | extracted cells |
| wordline_time, CLK to RWL of row 127 | <= 1.6 ns | 1.27 ns ss_cold | extracted cells |
| read_access_vdda_high, VDDA 0.2 V over VDD | <= 7 ns | 4.71 ns ss_cold | extracted cells |
| read_access_vdda_low, VDDA 0.2 V under VDD | <= 7 ns | 2.05 ns sf_hot | extracted cells |
| wake_time, SLEEP falling to valid DOUT | <= 30 ns | 19.5 ns ss_cold | extracted cells |
| wake_clock_high, WWLs risen and bits lost in a wake with CLK high and the write latches aimed at row 127 | 0 | 0 ss_cold (WEN latch at most 11 mV) | extracted cells |
| wake_peak_current, VDD current while VDDP charges | <= 20 mA | 18.2 mA ff_hot at -20 C | extracted cells |
| sleep_current, 16 columns and periphery, 85 C | <= 5 uA | 1.44 uA tt | extracted cells |
| supply_power, 50 MHz, writes and reads of row 127 in turn, checkerboard data (half the bits read are 1) | <= 500 uW | 441 uW tt | extracted cells |
| read_current_ratio, read current over the 127 cells, worse of DC and after a read of 1 | >= 100 | 306 ff_hot | extracted cells |
| keeper_share, keeper over read current | <= 0.1 | 0.093 fs_hot | extracted cells |
| keeper_hold, keeper over the 127 cells, worse of DC and after a read of 1 | >= 10 | 13.1 sf_hot, 15.8 fs_hot, 18.9 ss_cold | extracted cells |
| keeper_window, read current over the 127 cells | >= 230 | 277 sf_hot | extracted cells |
| keeper_hold_low_supply, as keeper_hold at ff, 1.62 V, 85 C (a crossing) | >= 10 | 11.6 | extracted cells |
| read_current_ratio_slow_hot, as read_current_ratio at ss, 1.62 V, 85 C (a crossing) | >= 100 | 177 | extracted cells |
| write_margin, 50 samples, WWL and write drivers behind the header | >= 150 mV | 440 mV ss_cold | extracted cells |
| write_margin_fs_hot | >= 150 mV | 303 mV fs_hot | extracted cells |
| write_margin_vdda_high, VDDA 0.2 V over VDD | >= 150 mV | 206 mV fs_hot (worse of ss_cold and fs_hot) | extracted cells |
| read_column_mismatch, RWL to DOUT, 30 samples | <= 5.4 ns | 4.74 ns ss_cold, 3.16 fs_hot | extracted cells |
| read_zero_mismatch, failed reads of 0 against 126 ones, right after a read of 1 | 0 | 0 of 30 at ss_cold and fs_hot | extracted cells |
| rbl_droop_reconfigured / rbl_droop_usual, worse of a settled column and one that has just read a 1 | measured | 17.9 to 30.4 mV / 0.38 to 1.0 mV | extracted cells |
| rbl_cap_per_cell, over the swing to the corner's sense trip | <= 1.0 fF | 0.994 fF ss_cold, 0.974 tt, 0.931 ff_hot | extracted tile |
| rbl_coupling_pct | <= 5% | 4.37% ff_hot | extracted tile |
| setup_time, any input pin to the CLK edge at the pins, the datasheet's tSU | <= 0.25 ns | 0.163 ns ss_cold (address), 0.131 sf_hot, 0.112 tt, 0.100 fs_hot, 0.078 ff_hot | schematic |
| hold_time, any input pin after the CLK edge at the pins, the datasheet's tH | <= 0.2 ns | 0.131 ns fs_hot (enable), 0.107 ss_cold, 0.087 tt, 0.068 ff_hot, 0.068 sf_hot | schematic |
| model_access_agreement, model against transistor access time | <= 10% | 3.4% tt, 2.9% fs_hot, 0.5% ff_hot, 0.2% ss_cold, 0.1% sf_hot (model 2.68 ns tt, 4.84 ss_cold) | model |
| model_access_mid_supply, the same at ff_hot with VDD and VDDA at 1.8 V | <= 10% | 0.77% (model 1.909 ns, transistors 1.894) | model |
| output_hold_time, CLK to DOUT leaving its old value, the shorter of 1.62 and 1.98 V, DOUT with 20 fF and a D pin | >= 0.25 ns | 0.274 ns ff_hot, 0.304 sf_hot, 0.311 tt, 0.337 fs_hot, 0.363 ss_cold | block runs, extracted cells |
| output_hold_time_cold, the same at ff, 1.98 V, -20 C (a crossing), DOUT with 20 fF and a D pin | >= 0.25 ns | 0.256 ns | block runs, extracted cells |
| model_rules, failed cases of the model's testbench (X rules, both supply ends and the middle, tOH window, retention, sleep entry) | 0 | 0 at every corner | model |
| rebuilt, committed parameter files against those just remade | equal | 5 of 5 | model |
| logic_bench, self-test bench cases with the wrong verdict | 0 | 0 | model, Icarus |
| logic_reset, unknown bits on the outputs through reset and the clean run | 0 | 0 | model, Icarus |
| logic_setup_slack, slow Liberty, 5% derate | >= 0 ns | 9.789 ns | routed controller |
| logic_hold_slack, fast Liberty, 5% derate | >= 0 ns | 0.108 ns | routed controller |
| logic_route_violations | 0 | 0 | routed controller |

setup_time and hold_time come from the setup_hold bench, a block run of ctrl with its
loads. The model's figures come from block runs of the schematic periphery with the
extracted cells at each corner's process and temperature, at 1.62 V and at 1.98 V, and
model_access_agreement sets its access time against the access deck's on the whole macro
at the same corner (doc/model.rst). The self-test rows run the controller around the model
with the typical parameters, and the flow rows come from the controller routed by the
stock OpenROAD flow (doc/selftest.rst). The run ended with SIGNOFF PASS for both
configurations, with the five planted faults of the macro and the tile's one caught, and the
pending list holds no row.

Against the run of commit 58c4015 the bypass moved the access times by 0 to 7 ps (4.857 to
4.850 ns at ss_cold, 2.598 to 2.591 ns at tt, 2.125 to 2.118 ns at sf_hot, 3.518 to 3.516 ns
at fs_hot, 1.654 to 1.652 ns at ff_hot), the read energy of the power bench from 6.62 to
6.66 pJ and its write energy from 10.98 to 10.97 pJ. The model's agreement moved with the
transistors' figure, and the parameter files that `make model` remade with the periphery
deck's bypass moved by at most 7 ps (T_CK_WL at fs_hot and 1.98 V, 0.745 to 0.752 ns). The
sleep, leakage, droop, mismatch and tile figures come from decks without bypass and did not
move.

## The two read ports

The droop bench holds both ports on 128-cell columns of drawn cells, with a 0 in the
accessed row and 1 in the other 127, releases the precharge and prints the step of RBL at
the accessed RWL edge and its droop over the 10 ns after it, with no keeper. The figures
here are from the droop runs of the `.ci/run` of commit afc0cd8 (drawn cells extracted, each
corner's own wiring). On a settled column the reconfigured port barely moves (no step,
0.04 to 0.36 mV of droop), while the usual port steps 1.1 to 2.5 mV at the edge, because
its accessed cell's inner node takes charge from RBL as the RWL device turns on. After a
read of 1 and the shortest precharge the picture turns round: the inner nodes of the 127
unaccessed ones have fallen with RBL through their storage devices, and while they
recharge they draw 401 to 554 nA from RBL, a droop of 17.9 to 30.4 mV in 10 ns against the
usual port's 0.38 to 1.0 mV. That current sets the keeper's lower bound and the shortest
CLK low time.

Robust SRAM Designs and Analysis (section 4.4) gives the reconfigured port 54% less RBL
subthreshold leakage and a read 368 ps slower. Our runs show neither. In DC the two ports
leak within 4% of each other at sf_hot and ff_hot, and the reconfigured port leaks 2.3 to
2.5 times as much at the other corners (the same droop runs). A read of 1 against 127 zeros
is 3 to 12 ps slower on the reconfigured port (readport bench, `signoff sim ... readport`,
every corner, run on 2026-12-24 before the per-corner wiring and not rerun since). The
figures, corner by corner, are in doc/read_ports.rst.

## Datasheet figures and plots

The power bench, which CI runs at tt, prints the energy of a write cycle and of a read
cycle beside the row's power: 10.97 pJ and 6.66 pJ in the `.ci/run` of commit afc0cd8
(2026-12-25), on the drawn cells extracted and the periphery as schematic. The write is over the plan's budget of
9 pJ. One figure was measured once at tt outside CI, with `signoff sim
signoff/orolinestore.toml linebuffer --corner tt -j 1` on 2026-12-24 (`make
datasheet-figures`, which runs the power bench too): 871 uW for a line buffer that writes
and reads different words in every cycle at 50 MHz. doc/datasheet.rst explains the figures
and shows the plots, which the scripts in doc/plots draw from runs (`make plot-runs`, then
`make datasheet-plots`, which needs matplotlib).

![Read access time by corner](doc/plots/access.png)

## Operating conditions

- VDD and VDDA from 1.62 V to 1.98 V, -20 C to 85 C.
- While the macro is awake, VDDA stays within 0.2 V of VDD. Beyond that the write margin
  at slow NMOS and fast PMOS falls under the specification's 150 mV (doc/failure-write-access-device.rst).
- CLK high for at least 8 ns (the access time and the output latch's closing) and low for
  at least 6 ns (the precharge of the bitlines, and the recharge of the unaccessed cells'
  inner nodes after a read of 1, doc/failure-keeper-window-drawn-cell.rst). The function,
  access, leakage, droop and readmc benches run at these minimums.
- Inputs pass through latches that are open in the internal precharge phase PCH, which
  follows CLK low, and close at the rising edge of CLK. Every input must be set up
  tSU = 0.25 ns before that edge and held tH = 0.2 ns after it, both at the pins. The
  benches launch inputs 0.5 ns after the rising edge.
- Sleep needs CLK, WEN and REN low for one cycle before SLEEP rises. After SLEEP falls, the
  first counted rising edge may come tWK = 15 ns later with CLK low until then; READY is
  high by that edge.

## Commands

Two commands do the whole set-up and run:

    make function     # draws the tile, then the function bench at the typical corner
    .ci/run           # installs what it needs, then runs the tests: make test

`make test` draws the tile (`make tile`, into build/layout), remakes the model's parameter
files from the model bench's block runs (`make model-built`, into build/model), runs
`signoff run` whole on signoff/tile.toml and on signoff/orolinestore.toml, and prints
signoff/pending. The job count is the number of cores, no more than the free memory holds
at 4.5 GB a job, and at most four.

The project needs `signoff`, the machine's tested sign-off command: it runs every bench at
the corners and mismatch samples that the rows of signoff/orolinestore.toml name and holds
each figure to its limit. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing row is on the list in signoff/pending, which CI prints; nothing else is skipped.
ngspice 45, Magic, Netgen and KLayout (which signoff's DRC, LVS and extraction use), GNU
make and Python 3 (for the scripts that type out the netlists and decks), Icarus Verilog 13
(the model and the self-test bench) and the kit's stock OpenROAD flow in FLOW_HOME, with
OpenROAD and Yosys (the controller's flow), are the other tools; the process kit is sky130A
under PDK_ROOT.

`make model` runs the model bench's block runs alone at the five corners and writes
rtl/params/CORNER/orolinestore_params.svh, which are committed for the chip's users. The
sign-off's rebuilt check holds each of them equal to the file that `make model-built` has
just made, and the model bench in the sign-off takes that file in place of running the
blocks a second time. A chip's simulation picks a corner by the include path, for example
`iverilog -g2012 -I rtl/params/ss_cold rtl/orolinestore.sv chip_tb.sv`.

Outside CI, `make crossings` runs the function, access, wake, leakage and write_margin
benches at the six crossings of the ranges that CI leaves out; doc/crossings.rst records
them.

Also outside CI, `make datasheet-figures` runs the power and linebuffer benches at tt, and
`make plot-runs` the wake_plot bench at ss_cold and the readport bench at tt, into
build/plots. `make datasheet-plots` then draws doc/plots/*.png from those runs and from
the values.csv of a whole run (ACCESS_VALUES, with ACCESS_RUN naming it). The plot scripts
need matplotlib (`python3 -m pip install matplotlib`).

While working, one bench at one corner:

    make sim BENCH=access CORNER=tt     # signoff sim signoff/orolinestore.toml access --corner tt

## Run time

The runs of each bench in one whole `make test`, and the time of its slowest run, measured
in the `.ci/run` of 2026-12-25 on a clean clone of commit afc0cd8 (8 cores, four jobs) from
each run's deck and log timestamps; the model's block runs give their own CPU seconds. Each
run is one single-threaded process on a core of its own (the flow uses two), so its wall
time is its CPU time to within the load of the other jobs. The full-macro decks use the KLU
solver, go straight to gmin stepping, hold the stored data in the operating point by
released pulls rather than `.ic`, and, where they measure times and dynamic currents, take
ngspice's device bypass (doc/failure-function-cpu-time.rst,
doc/failure-operating-point-ic-cost.rst, doc/failure-bypass-leakage.rst and design review
L5). About 17 s of each full-macro run is ngspice reading and expanding the netlist.

| Bench | Runs in a whole run | Slowest run | All runs |
|---|---|---|---|
| function | 5 (every corner) | 5.2 min, tt | 25.1 min |
| access | 9 (every corner, four with VDDA 0.2 V off VDD), three reads against each of two backgrounds | 2.2 min, ff_hot | 18.1 min |
| make model-built (before `signoff run`) | 5 (every corner): the block runs at 1.62 V and 1.98 V | 2.3 min (140 CPU s), tt | 11.2 min (671 CPU s) |
| model | 5 (every corner): Icarus on the built figures and the access deck's background of ones | 1.3 min, tt | 6.0 min |
| model_mid_supply | 1 (ff_hot at 1.8 V) | 1.0 min | 1.0 min |
| model_hold | 1 (ff_hot at -20 C, 1.98 V) | 1.27 min | 1.27 min |
| wake | 2 (ss_cold; ff_hot at -20 C), and 1 more in the copy of fault_header (0.92 min) | 1.32 min | 2.5 min |
| wake_high | 1 (ss_cold), and 1 more in the copy of fault_circuit (1.07 min) | 1.03 min | 1.03 min |
| sleep | 1 (tt, 85 C) | 0.72 min | 0.72 min |
| power | 1 (tt) | 2.1 min | 2.1 min |
| leakage | 6, and 1 more in the copy of fault_circuit_model (0.63 min) | 0.77 min | 4.15 min |
| droop | 5 | 1.08 min | 5.0 min |
| setup_hold | 5 | 0.7 min | 3.2 min |
| write_margin | 200 (4 x 50 samples) | under 0.01 min | 1.25 min |
| readmc | 60 (2 x 30 samples) | 0.02 min | 0.87 min |
| flow | 1, on two cores | 1.35 min (85.8 CPU s) | 1.35 min |
| selftest | 1, and 1 more in the copy of fault_logic | 6 s | 6 s |
| tile (rbl, usual) | 6 | 1.7 min, rbl at ss_cold | 3.8 min |

The build of fault_circuit_model_parameters reruns the block runs at fs_hot (1.75 min).
`/usr/bin/time -v .ci/run` on that clean clone, with an empty HOME, took 29 minutes 19 s of
wall time and 97.3 CPU minutes (5,536 s user, 303 s system). Its largest process held 4.2 GB. It ended with SIGNOFF
PASS for the tile and SIGNOFF PASS for the macro: 34 of 34 row items, 5 of 5 rebuilt
parameter files, and the five planted faults of the macro (fault_circuit, fault_header,
fault_circuit_model, fault_circuit_model_parameters, fault_logic) and the tile's
fault_layout caught. That is within the 100 CPU minutes of design review L5, by 2.7
minutes, but a second `/usr/bin/time -v .ci/run` on a clean clone of commit d57e09e, which
changed only documents after afc0cd8, took 110.2 CPU minutes (6,290 s user, 319 s system)
and 32 minutes 45 s of wall time, with every figure equal and the same two SIGNOFF PASS
verdicts. In that run every simulated bench took 9 to 62% longer (leakage 403 s against 249 s,
function 1,640 s against 1,505 s) and only the model's block runs, which run before
everything else, were quicker (98 to 126 CPU s a corner against 123 to 140), so the
difference is the load on the machine and on the other jobs' memory, not the work. Two
runs of the same sources before the bypass (commits 58c4015 and 8ec2cfc) differed in the
same way, 123 and 117 CPU minutes. On that machine the whole run costs 97 to 110 CPU
minutes, and the 100 of L5 is not held in every run. A third `/usr/bin/time -v .ci/run`, on
a clean clone of commit 65c5470 (documents and comments only after afc0cd8) on 2026-12-26,
on a machine of 2.0 GHz cores, took 176.2 CPU minutes (10,244 s user, 329 s system) and 54
minutes 5 s of wall time, with every figure of the results table equal at its precision
and both SIGNOFF PASS verdicts: the
model's block runs took 171 to 200 CPU s a corner and every bench 1.5 to 2.6 times its time
in the table (function 2,826 s, access 1,988 s, leakage 646 s). Two jobs on a 2-core machine
therefore need about 49 to 55 minutes plus the set-up on cores like the table's, and about
88 on cores like the third run's. The make log shows make's "Error 1
(ignored)" for each build/model file: the block runs end signoff sim with a non-zero exit on
the two rows they leave unmeasured, and the Makefile tests the parameter file instead.

## Documents

- doc/datasheet.rst: the macro's datasheet.
- doc/model.rst: the model's parameters, the block runs that give them and its agreement
  with the transistors.
- doc/selftest.rst: the March C- controller, its bench and its flow.
- doc/design_review.rst: the findings of the design review of the plan, their fixes and the
  runs that cover them.
- doc/tile.rst: the drawn cell and tile, the tile's rows, and the wiring at each corner
  that the array's loads and the drawn cells' lines take from it.
- doc/read_ports.rst: the two read ports side by side at every corner.
- doc/crossings.rst: the crossings of the ranges outside CI, each with its run.
- doc/setup_hold.rst: setup and hold at the pins, each pin kind at every corner.
- doc/failure-*.rst: each design failure met so far, with its cause and fix.
- signoff/pending: what is not met or not built yet.
