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
every device and estimated wire capacitance on every long net.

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

The benches in benches/ are plain ngspice decks. The full-macro decks (function, access,
wake, sleep, power) and the column decks (leakage, droop, readmc) are typed out by
benches/stimulus.py and committed beside it; write_margin.sp is written by hand.

## Results

Every figure below comes from the schematic (hand-written SPICE with estimated wire
loads; nothing is drawn yet), from `signoff sim signoff/orolinestore.toml BENCH --corner
CORNER` runs of the committed decks on 2026-12-24. Mismatch rows give mean less (or plus)
3 sigma over fixed-seed samples. `make test` runs every row at all its corners; the rows
not met, and the parts not built, are in signoff/pending.

| Row (specification) | Limit | Figure | Run |
|---|---|---|---|
| function_typical: wrong bits, checkerboard, inverse, simultaneous read/write, sleep/wake retention | 0 | 0 bits | function, tt |
| function_corners (same bench) | 0 | 0 bits at ss_cold and fs_hot | function, ss_cold; function, fs_hot |
| read_access_time, CLK to DOUT, worse of both backgrounds | <= 7 ns | 2.81 ns tt, 4.80 ns ss_cold, 3.39 ns fs_hot | access, tt / ss_cold / fs_hot |
| read_access_time_stretch (stretch goal) | <= 5 ns | 4.80 ns ss_cold | access, ss_cold |
| wordline_time, CLK to RWL of row 127 | <= 1.6 ns | 0.80 ns tt, 1.17 ns ss_cold, 0.98 ns fs_hot | access, tt / ss_cold / fs_hot |
| read_access_vdda_high, VDDA 0.2 V over VDD | <= 7 ns | 4.59 ns ss_cold, 3.25 ns fs_hot | access, ss_cold / fs_hot, vdda = 1.82 V |
| read_access_vdda_low, VDDA 0.2 V under VDD | <= 7 ns | 2.80 ns tt; 2.35 ns sf_hot, the worst of the row's corners | access, tt, vdda = 1.78 V; `signoff run` in .ci/run for ff_hot and sf_hot |
| wake_time, SLEEP falling to valid DOUT | <= 30 ns | 17.6 ns tt, 19.3 ns ss_cold | wake, tt / ss_cold |
| wake_clock_high, bits lost in a wake with CLK high and the WEN latch at 1 | 0 | 0 bits tt and ss_cold | wake, tt / ss_cold |
| sleep_current, 16 columns and periphery, 85 C | <= 5 uA | 1.30 uA (array 1.07, periphery 0.22) | sleep, tt |
| supply_power, 50 MHz, writes and reads of row 127 in turn | <= 500 uW | 427 uW | power, tt |
| read_current_ratio, read current over 127 leaking cells | >= 100 | 77,706 ff_hot | leakage, ff_hot |
| keeper_share, keeper over read current | <= 0.1 | 0.061 fs_hot | leakage, fs_hot |
| keeper_hold, keeper over 127 leaking cells | >= 10 | 1,691 sf_hot | leakage, sf_hot |
| keeper_window, read current over 127 leaking cells | >= 230 | 51,172 sf_hot | leakage, sf_hot |
| write_margin, mean less 3 sigma, 50 samples | >= 150 mV | 459 mV ss_cold | write_margin, ss_cold |
| write_margin_fs_hot | >= 150 mV | 319 mV fs_hot | write_margin, fs_hot |
| write_margin_vdda_high, VDDA 0.2 V over VDD | >= 150 mV | 377 mV ss_cold, 219 mV fs_hot | write_margin, ss_cold / fs_hot, vdda = 1.82 V |
| read_column_mismatch, RWL to DOUT, mean plus 3 sigma, 30 samples | <= 5.4 ns | 4.35 ns ss_cold | readmc, ss_cold |
| read_zero_mismatch, reads of 0 against 127 ones that fail | 0 | 0 of 30 at tt, ss_cold and fs_hot | readmc, tt / ss_cold / fs_hot |
| rbl_droop_reconfigured / rbl_droop_usual, RBL droop over 10 ns with the precharge off, a read of 0 against 127 ones | measured | 0.06 / 1.23 mV tt, 0.24 / 1.35 mV sf_hot | droop, tt / sf_hot |
| model_access_agreement | <= 10 % | none: the model is not built | on the pending list |

## Operating conditions

- VDD and VDDA from 1.62 V to 1.98 V, -20 C to 85 C.
- While the macro is awake, VDDA stays within 0.2 V of VDD. Beyond that the write margin
  at slow NMOS and fast PMOS falls under the specification's 150 mV (doc/failure-write-access-device.rst).
- CLK high for at least 8 ns (the access time and the output latch's closing) and low for
  at least 5 ns (the full precharge of the read and write bitlines). The function and
  access benches run at these minimums.
- Inputs pass through latches that are open in the internal precharge phase PCH, which
  follows CLK low, and close at the rising edge of CLK; the benches launch them 0.5 ns
  after the rising edge.
- Sleep needs CLK, WEN and REN low for one cycle before SLEEP rises. After SLEEP falls, the
  first counted rising edge may come tWK = 15 ns later with CLK low until then; READY is
  high by that edge.

## Commands

Two commands do the whole set-up and run:

    make function     # the function bench at the typical corner (schematic)
    .ci/run           # installs what it needs, then runs the tests: make test

`make test` runs `signoff run signoff/orolinestore.toml` whole and prints signoff/pending.

The project needs `signoff`, the machine's tested sign-off command: it runs every bench at
the corners and mismatch samples that the rows of signoff/orolinestore.toml name and holds
each figure to its limit. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing row is on the list in signoff/pending, which CI prints; nothing else is skipped.
ngspice 45, GNU make and Python 3 (for the scripts that type out the netlists and decks)
are the other tools; the process kit is sky130A under PDK_ROOT.

While working, one bench at one corner:

    make sim BENCH=access CORNER=tt     # signoff sim signoff/orolinestore.toml access --corner tt

## CPU time at tt

User CPU time of `signoff sim signoff/orolinestore.toml BENCH --corner tt` on this
machine, one ngspice thread a run, with the KLU solver in every full-macro deck
(doc/failure-function-cpu-time.rst). A bench with several runs (the access bench's two
VDDA variants, the samples) gives their sum.

| Bench | Runs at tt | CPU time |
|---|---|---|
| function | 1 | 12.4 min |
| access | 3 (VDDA at 1.80, 1.82 and 1.78 V) | 14.6 min (4.9 a run) |
| wake | 1 (two cases) | 4.0 min |
| sleep | 1 (85 C) | 1.4 min |
| power | 1 | 3.7 min |
| leakage | 1 | 0.2 min |
| write_margin | 2 x 50 samples | 0.6 min |
| droop | 1 | 0.3 min |
| readmc | 30 samples | 21.5 min (0.7 a sample) |

`.ci/run` on a clean clone with an empty HOME took 39 minutes of wall time on 2026-12-24
(`make test` at four jobs on an 8-core machine; the whole run is about 150 CPU minutes, so
it takes longer on fewer cores). Its `signoff run` ended SIGNOFF OPEN: 19 of 25 rows
passed, function_typical among them, and the six rows that failed are the model and
self-test rows on the pending list.

## Documents

- doc/design_review.rst: the findings of the design review of the plan, their fixes and the
  runs that cover them.
- doc/failure-*.rst: each design failure met so far, with its cause and fix.
- signoff/pending: what is not met or not built yet.
