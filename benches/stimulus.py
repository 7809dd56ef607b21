#!/usr/bin/env python3
"""Types out the testbenches that hold whole columns or the whole macro.

The full-macro decks drive the pins through sky130_fd_sc_hd__buf_2 cells on a supply of their own,
launch every input 0.5 ns after the rising edge of CLK, and check DOUT in ngspice's own control
language, so every deck runs as it is, with or without this script.
"""

import importlib.util
from pathlib import Path

ROWS, COLUMNS, BITS = 128, 16, 7
COLUMN, ROW = 14, 127
EDGE = 0.2  # ns, at the buffer inputs
LAUNCH = 0.5  # ns after the rising edge
CHECKERBOARD = 0x5555

# Column-14 rows whose addresses take every predecode line high and low:
# A[1:0] and A[3:2] each run through 0..3, A[6:4] through 0..7.
COVER = [(group << 4) | (((group + 1) % 4) << 2) | (group % 4) for group in range(8)]

HERE = Path(__file__).parent
# spice/array.py shares its name with a standard module, so it is loaded by path
_spec = importlib.util.spec_from_file_location("array_netlist", HERE.parent / "spice" / "array.py")
array_netlist = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(array_netlist)
KIT_CELLS = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
BLOCKS = ["bitcell", "rowdec", "wdrv", "rsense", "header", "ctrl", "array", "orolinestore"]


def bits(name, count):
    return [f"{name}{index}" for index in range(count)]


PINS = ["CLK", "WEN", *bits("WA", BITS), *bits("DIN", COLUMNS), "REN", *bits("RA", BITS)]
PORTS = PINS + bits("DOUT", COLUMNS) + ["READY", "SLEEP", "VDD", "VDDA", "VSS"]


def wrap(words, width=100):
    lines, text = [], ""
    for word in words:
        if text and len(text) + len(word) + 1 > width:
            lines.append(text)
            text = "+"
        text += " " + word if text else word
    return lines + [text]


class Pattern:
    """A clock with a high and a low time, and the pins' values for each cycle.

    A cycle's inputs are launched 0.5 ns after the previous rising edge, as a register of the
    chip would, so they are set up for a whole cycle less 0.5 ns.
    """

    def __init__(self, high, low, start=4.0):
        self.high, self.low = high, low
        self.edges = []  # rising edges of CLK, ns
        self.changes = {pin: [(0.0, 0)] for pin in PINS + ["SLEEP"]}
        self.time = start  # next rising edge
        self.launch = 0.5  # where the next cycle's inputs go in
        self.clock_high_at_start = False

    @property
    def period(self):
        return self.high + self.low

    def set(self, pin, level, time):
        self.changes[pin].append((time, level))

    def word(self, name, value, count, time):
        for index in range(count):
            self.set(f"{name}{index}", (value >> index) & 1, time)

    def cycle(self, write=None, read=None):
        """write is (address, data) or None, read is an address or None. Returns the edge time."""
        edge = self.time
        self.set("WEN", int(write is not None), self.launch)
        self.set("REN", int(read is not None), self.launch)
        if write is not None:
            self.word("WA", write[0], BITS, self.launch)
            self.word("DIN", write[1], COLUMNS, self.launch)
        if read is not None:
            self.word("RA", read, BITS, self.launch)
        self.edges.append(edge)
        self.launch = edge + LAUNCH
        self.time = edge + self.period
        return edge

    def pause(self, length):
        """CLK held low for this long after the last low phase."""
        self.time += length

    def clock(self):
        points = [(0.0, int(self.clock_high_at_start))]
        for edge in self.edges:
            points += [(edge, 1), (edge + self.high, 0)]
        return points

    def source(self, pin, points):
        text, level = ["0", f"{{{points[0][1]}*vdd}}"], points[0][1]
        for time, value in sorted(points[1:], key=lambda point: point[0]):
            if value != level:
                text += [f"{time:.3f}n", f"{{{level}*vdd}}", f"{time + EDGE:.3f}n", f"{{{value}*vdd}}"]
                level = value
        return wrap([f"V{pin} {pin}_SRC VSS", "pwl(", *text, ")"])

    def sources(self):
        lines = ["* pins, through kit buffers on the bench supply"]
        waves = dict(self.changes, CLK=self.clock())
        for pin in PINS + ["SLEEP"]:
            lines += self.source(pin, waves[pin])
            lines.append(f"XB{pin} {pin}_SRC VSS VSS VBUF VBUF {pin} sky130_fd_sc_hd__buf_2")
        return lines


def harness(title, notes=(), bypass=True):
    """Title, includes, supplies, the macro and its output loads.

    bypass is off in a deck that measures leakage: on a column it moved the read-current
    ratio from 175.7 to 127.1 (doc/failure-bypass-leakage.rst).
    """
    lines = [f"* {title}", *notes, ""]
    lines += [f".include ../spice/{block}.spice" for block in ["wiring", *BLOCKS]]
    lines += [f".include {KIT_CELLS}", "", ".param vdd=1.8 vdda=1.8", ""]
    lines += ["* KLU: on the macro's matrix it takes a time step several times faster than SPARSE.",
              "* noopiter: the plain Newton start never converges against the stored data, so go",
              "* straight to gmin stepping (the same operating point in half the iterations)."]
    if bypass:
        lines += ["* bypass: a device whose terminal voltages have not moved keeps its last evaluation, as",
                  "* most of the idle array's do: a fifth less CPU time, access time within 2 ps.",
                  ".options klu noopiter bypass=1", ""]
    else:
        lines += ["* No bypass: it would keep the leakage of a device from a voltage a few uV away.",
                  ".options klu noopiter", ""]
    lines += ["* supplies: the macro's through 1 ohm, the bench buffers' on their own",
              "VSUP VSUP VSS {vdd}", "RSUP VSUP VDD 1", "VSUPA VSUPA VSS {vdda}", "RSUPA VSUPA VDDA 1",
              "VBUF VBUF VSS {vdd}", "VGND VSS 0 0", ""]
    lines += ["* macro"]
    lines += wrap(["XDUT", *PORTS, "orolinestore"])
    lines += ["", "* each DOUT drives 20 fF and the D pin of a flip-flop"]
    for bit in range(COLUMNS):
        lines.append(f"CL{bit} DOUT{bit} VSS 20f")
        lines.append(f"XFF{bit} VSS DOUT{bit} VSS VSS VBUF VBUF Q{bit} sky130_fd_sc_hd__dfxtp_1")
    return lines


def cell_node(row, column, node):
    return f"v(xdut.xarray.xr{row}c{column}.{node})"


def store(row, column, bit):
    """Sets a simulated cell to bit (a number or a parameter expression) in the operating point.

    Each storage node is pulled to its level through 1 kOhm, released over the first 100 ps.
    An .ic would do the same, but ngspice clears the whole matrix row of every .ic node
    against every node of the circuit at each load of the operating point, which cost the
    full-macro decks about 110 s a run.
    """
    lines = []
    for node, level in (("q", f"{bit}"), ("qb", f"(1-{bit})")):
        name = cell_node(row, column, node)
        lines.append(f"BSET{row}_{column}{node} 0 {name[2:-1]} I = ({{{level}*vdda}} - {name})*{HOLD_SIEMENS}*max(0, 1 - time/{HOLD_RELEASE})")
    return lines


def initial(memory, background):
    """The stored data of every simulated cell: memory holds words, background the column-14 bit of the rest."""
    lines = ["* stored data, held in the operating point"]
    for row in range(ROWS):
        word = memory.get(row)
        columns = range(COLUMNS) if row == ROW else [COLUMN]
        for column in columns:
            lines += store(row, column, (word >> column) & 1 if word is not None else background)
    return lines


def held(cells, counter):
    """Adds to counter every cell that the operating point left without its stored bit.

    cells is [(row, column, bit)]. With Q alone set, or at some cold corners, the
    operating point can fail, and ngspice then starts the transient from whatever it had,
    with cells flipped; that must fail the bench and not pass as a slow or wrong read.
    """
    lines = ["let varray = v(vdda)[0]"]
    for row, column, bit in cells:
        lines += ["let stored = varray/2", f"meas tran stored find {cell_node(row, column, 'q')} at=0",
                  f"if stored {'<' if bit else '>'} varray/2", f"  let {counter} = {counter} + 1", "end"]
    return lines


def none_background(cells):
    """stored_cells with None for the background, whose value the deck's parameter sets."""
    return [(row, column, None if row not in (ROW, ONE_ROW, ZERO_ROW) else bit) for row, column, bit in cells]


def stored_cells(memory, background):
    return [(row, column, (memory[row] >> column) & 1 if row in memory else background)
            for row in range(ROWS) for column in (range(COLUMNS) if row == ROW else [COLUMN])]


def checked(row):
    return range(COLUMNS) if row == ROW else [COLUMN]


def check_lines(samples):
    """samples: [(time ns, bit, expected)]. Counts a bit wrong unless it is within 20% of its rail."""
    lines = []
    for time, bit, expected in samples:
        lines.append(f"let sample = vhalf")
        lines.append(f"meas tran sample find v(dout{bit}) at={time:.3f}n")
        if expected:
            lines.append("if sample < 0.8*vrail")
        else:
            lines.append("if sample > 0.2*vrail")
        lines += ["  let errors = errors + 1", "end"]
    return lines


def function():
    # Run at the datasheet's shortest clock high and low times.
    pattern, memory, samples = Pattern(high=HIGH_MIN, low=LOW_MIN, start=PREROLL), {}, []
    # Row 127 takes the last cover row's place: its A[6:4] of 7 drives that row's PC line, and
    # its A[3:2] and A[1:0] of 3 are values that the other cover rows also give.
    rows = [ROW, *COVER[:-1]]
    initial_memory = {row: 0x0F0F for row in rows}
    memory.update(initial_memory)

    def read_back(edge, row):
        sample = edge + pattern.period - 0.3
        samples.extend((sample, bit, (memory[row] >> bit) & 1) for bit in checked(row))

    def step(write=None, read=None):
        edge = pattern.cycle(write, read)
        if read is not None:
            read_back(edge, read)
        if write is not None:
            memory[write[0]] = write[1]

    # The checkerboard, then its inverse, back to back with opposite data in every pair of
    # writes, each row read back in the next cycle as a line buffer does. Row 127 takes
    # 0x5555 and then 0xAAAA in the cycles that read a 0 on column 14, so the write
    # bitlines on both sides of RBL14 fall during a read that must hold.
    first = [CHECKERBOARD if index % 2 == 0 else CHECKERBOARD ^ 0xFFFF for index in range(len(rows))]
    zero_rows = [row for row, data in zip(rows, first) if not (data >> COLUMN) & 1]
    assert rows[0] == ROW and not (memory[rows[-1]] >> COLUMN) & 1 and zero_rows
    for index, row in enumerate(rows):
        step(write=(row, first[index]), read=rows[index - 1])
    step(write=(ROW, first[0] ^ 0xFFFF), read=zero_rows[-1])
    step(write=(rows[1], first[1] ^ 0xFFFF), read=rows[-1])
    for index in range(2, len(rows)):
        step(write=(rows[index], first[index] ^ 0xFFFF), read=rows[index - 1])

    # idle cycle, then sleep with CLK low until VDDP has collapsed
    step()
    sleep_at = pattern.time
    pattern.set("SLEEP", 1, sleep_at)
    wake_at = sleep_at + SLEEP_LENGTH
    pattern.set("SLEEP", 0, wake_at)
    pattern.time = wake_at + WAKE_TIME
    pattern.launch = wake_at
    # Every WWL is checked below 0.1 VDD through the sleep and the wake, so the reads after
    # it only need the two rows whose inverse has not been read yet, and one more.
    before_wake = len(samples)
    for row in (ROW, rows[-1], rows[len(rows) // 2]):
        step(read=row)
    first_read = pattern.edges[-3]
    stop = pattern.time

    lines = harness("orolinestore function testbench",
                    ["* Written by benches/stimulus.py; edit that script, not this file.",
                     f"* CLK high {HIGH_MIN} ns and low {LOW_MIN} ns, the datasheet's shortest."])
    lines += [""] + pattern.sources() + [""] + initial(initial_memory, 0)
    wordlines = [f"v(xdut.wwl{row})" for row in range(ROWS)]
    cells = stored_cells(initial_memory, 0)
    lines += ["", ".control", "save " + " ".join(f"v(dout{bit})" for bit in range(COLUMNS)) + " v(xdut.vddp) v(vdd) v(vdda)",
              *("save " + " ".join(cell_node(*cell[:2], "q") for cell in cells[start:start + 16])
                for start in range(0, len(cells), 16)),
              *("save " + " ".join(wordlines[start:start + 16]) for start in range(0, ROWS, 16)),
              # The step cap follows tstep. The sources' corners are breakpoints, so the edges
              # still get fine steps, and the quiet phases no longer hold the run to 0.1 ns.
              f"tran {FUNCTION_STEP}n {stop:.3f}n", "let vrail = v(vdd)[0]", "let vhalf = vrail/2", "let errors = 0"]
    lines += ["* a cell that the operating point left flipped is an error"] + held(cells, "errors")
    lines += check_lines(samples[:before_wake])
    lines += ["* the retention check counts only from a collapsed VDDP",
              "let vddp_sleep = 1", f"meas tran vddp_sleep min v(xdut.vddp) from={sleep_at:.3f}n to={wake_at:.3f}n",
              "let collapsed = 1", f"meas tran collapsed when v(xdut.vddp)=0.1 fall=1 from={sleep_at:.3f}n",
              f"let vddp_collapse_ns = (collapsed - {sleep_at}e-9)*1e9",
              "if vddp_sleep > 0.1", f"  let errors = errors + {len(samples) - before_wake}", "else"]
    lines += ["  " + line for line in check_lines(samples[before_wake:])]
    lines += ["end", "* a write wordline that rises in the sleep or the wake counts as an error",
              "let wwl_peak = 0"]
    for wordline in wordlines:
        lines += ["let peak = vrail", f"meas tran peak max {wordline} from={sleep_at:.3f}n to={first_read:.3f}n",
                  "if peak > wwl_peak", "  let wwl_peak = peak", "end",
                  "if peak > 0.1*vrail", "  let errors = errors + 1", "end"]
    lines += ['echo "vddp_sleep_v = $&vddp_sleep"', 'echo "vddp_collapse_ns = $&vddp_collapse_ns"', 'echo "wwl_peak_v = $&wwl_peak"',
              'echo "errors = $&errors"', ".endc", ".end", ""]
    return lines


def column(prefix, cell, rbl, data, count, lines):
    """count cells of one kind on one RBL, write port idle, holding data; rows 0 up."""
    for row in range(count):
        lines.append(f"X{prefix}{row} VSS VSS WBL{prefix} WBLB{prefix} {rbl} VDDA VSS {cell}")
        lines.append(f".ic v(x{prefix}{row}.q)={{{data}*vdda}} v(x{prefix}{row}.qb)={{{1 - data}*vdda}}")


def leakage():
    """Read current, keeper and the leakage of 127 cells: in DC, and just after a read of 1."""
    lines = [f"* orolinestore read current against the leakage of a column",
             "* Written by benches/stimulus.py; edit that script, not this file.", ""]
    lines += [f".include ../spice/{block}.spice" for block in ("wiring", "bitcell", "rsense")]
    lines += [f".include {KIT_CELLS}", "", ".param vdd=1.8 vdda=1.8", "", *GEAR, "",
              "* supplies; every RBL held at the precharge level, write bitlines precharged",
              "VVDD VDD VSS {vdd}", "VVDDA VDDA VSS {vdda}", "VBUF VBUF VSS {vdd}", "VGND VSS 0 0",
              "VRBLREAD RBLREAD VSS {vdd}", "VRBLZERO RBLZERO VSS {vdd}"]
    for prefix in ("read", "zero"):
        lines += [f"VWBL{prefix} WBL{prefix} VSS {{vdd}}", f"VWBLB{prefix} WBLB{prefix} VSS {{vdd}}"]
    lines += ["", "* accessed cell holding 1, RWL high",
              "Xread VSS VDD WBLread WBLBread RBLREAD VDDA VSS bitcell",
              ".ic v(xread.q)={vdda} v(xread.qb)=0", "",
              f"* {ROWS - 1} unaccessed cells holding 0; the column below holds the 127 ones"]
    column("zero", "bitcell", "RBLZERO", 0, ROWS - 1, lines)
    lines += ["", "* keeper and read stack against each other, with RBL 0.3 V below the rail",
              "VRBLKEEP RBLKEEP VSS {vdd-0.3}",
              "Xsense RBLKEEP VDD VSS VSS DOUTKEEP VDD VDD VSS rsense",
              "CDOUT DOUTKEEP VSS 20f",
              "VRBLLOW RBLLOW VSS {vdd-0.3}", "VWBLlow WBLlow VSS {vdd}", "VWBLBlow WBLBlow VSS {vdd}",
              "Xlow VSS VDD WBLlow WBLBlow RBLLOW VDDA VSS bitcell",
              ".ic v(xlow.q)={vdda} v(xlow.qb)=0", ""]

    # A read of 1 pulls the RX node of every unaccessed 1 down with RBL, and the next
    # precharge recharges those nodes only slowly, so RBL feeds them well into the next
    # high phase. The column reads a 1 from row 0, precharges for the shortest low time,
    # then accesses a 0 in row 127.
    first, second = 2.0, 2.0 + HIGH_MIN + LOW_MIN
    lines.append("* column: a read of 1 from row 0, then row 127 holding 0 accessed")
    column_controls({
        "PCHB": [(0.0, 0), (first, 1), (first + HIGH_MIN + 1.0, 0), (second, 1), (second + HIGH_MIN + 1.0, 0)],
        "OLE": [(0.0, 0), (first + 0.2, 1), (first + HIGH_MIN, 0), (second + 0.2, 1), (second + HIGH_MIN, 0)],
        "RWLFIRST": [(0.0, 0), (first + 1.0, 1), (first + HIGH_MIN + 0.5, 0)],
        "RWLACC": [(0.0, 0), (second + 1.0, 1), (second + HIGH_MIN + 0.5, 0)],
    }, lines)
    wordlines = ["RWLFIRST"] + ["VSS"] * (ROWS - 2) + ["RWLACC"]
    lines += ["Xcsense RBLC PCHB OLE VSS DOUTC VDD VDD VSS rsense", "CCOUT DOUTC VSS 20f",
              "VCELLS RBLC CELLSC 0"]
    column_cells("c", "bitcell", "RBLC", "CELLSC", [1] * (ROWS - 1) + [0], wordlines, lines)

    # The DC figures come from the transient's operating point, which holds every cell
    # by .ic. A plain op takes the cells from nodesets, and at sf, 1.62 V, 85 C it left the
    # accessed cell reading 5.9 uA instead of 95 uA.
    lines += ["", ".control",
              "* VCELLS carries what the 127 unaccessed cells draw, their own wiring included",
              "save v(vdd) v(pchb) v(ole) v(rblc) v(rwlacc) i(vcells) i(vrblread) i(vrblzero) i(vrblkeep) i(vrbllow)",
              f"tran 0.02n {second + HIGH_MIN:.3f}n 0 0.05n",
              "let vrail = v(vdd)[0]", "let vhalf = vrail/2",
              "meas tran read find i(vrblread) at=0", "let read = -read",
              "meas tran zero find i(vrblzero) at=0", "let zero = -zero",
              "meas tran keep find i(vrblkeep) at=0",
              "meas tran low find i(vrbllow) at=0", "let low = -low",
              "* the operating point has the precharge on: the DC leakage of the 127 ones",
              "meas tran one find i(vcells) at=0",
              "let leak_dc = one", "if zero > one", "  let leak_dc = zero", "end",
              f"meas tran rbl_read min v(rblc) from={first:.3f}n to={first + HIGH_MIN:.3f}n",
              f"meas tran rbl_precharged find v(rblc) at={second:.3f}n",
              f"meas tran edge when v(rwlacc)=vhalf rise=1 from={second:.3f}n",
              *drawn_lines(second, ("pchb", "ole")), *drawn_max("i(vcells)", "v(rblc)", first), "let leak_read = drawn",
              "let junctions_ff = junctions*1e15",
              "* a read that did not discharge RBL tests nothing",
              "if rbl_read > 0.2*vrail", "  let leak_read = read", "end", "",
              "let leak = leak_dc", "if leak_read > leak_dc", "  let leak = leak_read", "end",
              "let ratio = read/leak", "let ratio_dc = read/leak_dc", "let read_ua = read*1e6",
              "let leak_dc_na = leak_dc*1e9", "let leak_read_na = leak_read*1e9",
              "let keep_ua = keep*1e6", "let keeper_share = keep/low", "let keeper_hold = keep/leak",
              "let rbl_read_v = rbl_read", "let rbl_precharged_v = rbl_precharged"]
    names = ("ratio", "ratio_dc", "read_ua", "leak_dc_na", "leak_read_na", "junctions_ff", "keep_ua",
             "keeper_share", "keeper_hold", "rbl_read_v", "rbl_precharged_v")
    lines += [f'echo "{name} = $&{name}"' for name in names]
    lines += [".endc", ".end", ""]
    return lines


def column_cells(prefix, cell, rbl, cells, data, wordlines, lines):
    """A 128-cell column: data and wordlines give each row's bit and RWL net.

    The unaccessed rows sit on net cells, which the caller joins to rbl through a 0 V source,
    so that source carries exactly the current that they draw from the bitline.
    """
    lines += [f"VWBL{prefix} WBL{prefix} VSS {{vdd}}", f"VWBLB{prefix} WBLB{prefix} VSS {{vdd}}"]
    for row in range(ROWS):
        net = rbl if wordlines[row] == "RWLACC" else cells
        lines.append(f"X{prefix}{row} VSS {wordlines[row]} WBL{prefix} WBLB{prefix} {net} VDDA VSS {cell}")
        lines.append(f".ic v(x{prefix}{row}.q)={{{data[row]}*vdda}} v(x{prefix}{row}.qb)={{{1 - data[row]}*vdda}}")
    accessed = wordlines.count("RWLACC")
    lines += [f"* RBL wiring of the drawn cells at the corner (spice/wiring.txt)",
              *drawn_wiring(prefix, rbl, accessed if cells != rbl else ROWS)]
    if cells != rbl:
        lines += drawn_wiring(f"{prefix}cells", cells, ROWS - accessed)


def drawn_wiring(name, net, count):
    """The corner's change of RBL wiring on count drawn cells, which signoff extracts at the
    nominal style. The usual-port cell shares the reconfigured cell's tracks, so it takes the same."""
    return [f"Cd{name} {net} VSS {array_netlist.wiring('RBL', drawn=count)}"] if count else []


def column_controls(controls, lines):
    """PWL controls through kit buffers, PCHB on a buf_8 as in the macro's column."""
    pattern = Pattern(HIGH_MIN, LOW_MIN)
    for name, points in controls.items():
        lines += pattern.source(name, points)
        size = 8 if name == "PCHB" else 4
        lines.append(f"XB{name} {name}_SRC VSS VSS VBUF VBUF {name} sky130_fd_sc_hd__buf_{size}")


def droop():
    """Both read ports on 128-cell columns: RBL at the accessed RWL edge and over 10 ns after it."""
    lines = ["* orolinestore read-port comparison: RBL with the precharge off",
             "* Written by benches/stimulus.py; edit that script, not this file.", ""]
    lines += [f".include ../spice/{block}.spice" for block in ("wiring", "bitcell", "bitcell_usual")]
    lines += [f".include {KIT_CELLS}", "", ".param vdd=1.8 vdda=1.8 read_first=0", "", *GEAR, "",
              "VVDD VDD VSS {vdd}", "VVDDA VDDA VSS {vdda}", "VBUF VBUF VSS {vdd}", "VGND VSS 0 0", ""]

    # Row 127 holds 0 and is accessed in the second cycle. The first run leaves the column
    # settled; the second reads a 1 from row 0 in the first cycle.
    reading, again = 2.0, 2.0 + HIGH_MIN + LOW_MIN
    lines.append("* controls: precharge off in each high phase, RWL 1 ns after it")
    column_controls({
        "PCHB": [(0.0, 0), (reading, 1), (reading + HIGH_MIN + 1.0, 0), (again, 1)],
        "RWLACC": [(0.0, 0), (again + 1.0, 1)],
    }, lines)
    first = []
    column_controls({"RWLFIRST": [(0.0, 0), (reading + 1.0, 1), (reading + HIGH_MIN + 0.5, 0)]}, first)
    lines += [line.replace("*vdd}", "*read_first*vdd}") for line in first]

    wordlines = ["RWLFIRST"] + ["VSS"] * (ROWS - 2) + ["RWLACC"]
    for port, cell in (("reconfigured", "bitcell"), ("usual", "bitcell_usual")):
        prefix = port[0]
        lines += ["", f"* {port} port: row {ROWS - 1} holds 0, the other {ROWS - 1} hold 1",
                  f"X{prefix}pre RBL{prefix} PCHB VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
                  f"VCELLS{prefix} RBL{prefix} CELLS{prefix} 0"]
        column_cells(prefix, cell, f"RBL{prefix}", f"CELLS{prefix}", [1] * (ROWS - 1) + [0], wordlines, lines)

    stop = again + 1.0 + STEP_SETTLE + DROOP_WINDOW + 0.5
    run = ["save v(vdd) v(pchb) v(rwlacc) v(rblr) v(rblu) i(vcellsr) i(vcellsu)"]
    for case, read_first in (("settled", 0), ("read", 1)):
        run += ["", f"* {case} column", f"alterparam read_first={read_first}", "reset",
                f"tran 0.02n {stop:.3f}n 0 0.05n",
                "let vrail = v(vdd)[0]", "let vhalf = vrail/2",
                "meas tran edge when v(rwlacc)=vhalf rise=1",
                f"let after_edge = edge + {STEP_SETTLE}e-9", f"let window_end = edge + {STEP_SETTLE + DROOP_WINDOW}e-9"]
        run += drawn_lines(again)
        for port in ("reconfigured", "usual"):
            letter = port[0]
            names = [f"{port}_step_{case}_mv", f"{port}_droop_{case}_mv", f"{port}_drawn_{case}_na"]
            run += [f"meas tran before find v(rbl{letter}) when v(rwlacc)=vlow rise=1",
                    f"meas tran after find v(rbl{letter}) at=$&after_edge",
                    f"meas tran late find v(rbl{letter}) at=$&window_end",
                    f"let {names[0]} = 1000*(before - after)", f"let {names[1]} = 1000*(after - late)",
                    *drawn_max(f"i(vcells{letter})", f"v(rbl{letter})", reading), f"let {names[2]} = drawn*1e9"]
            if case == "settled":
                run += [f"meas tran leak find i(vcells{letter}) at=0", f"let {port}_leak_na = leak*1e9"]
                names.append(f"{port}_leak_na")
            run += [f'echo "{name} = $&{name}"' for name in names]

    run += ["", "* the locked figures: the worse droop of the two runs"]
    for port in ("reconfigured", "usual"):
        run += [f"let {port}_mv = tran1.{port}_droop_settled_mv",
                f"if {port}_droop_read_mv > {port}_mv", f"  let {port}_mv = {port}_droop_read_mv", "end",
                f'echo "{port}_mv = $&{port}_mv"']
    lines += ["", ".control"] + run + [".endc", ".end", ""]
    return lines


def drawn_lines(start, controls=("pchb",)):
    """Windows of the high phase that starts at start (ns), clear of the control edges.

    The windows open 0.3 ns after the last of controls has passed 90% of the rail, and leave
    out the RWLACC edge from 0.3 ns before it passes 10% to 0.3 ns after it passes 90%.
    """
    lines = ["let vlow = 0.1*vrail", "let vhigh = 0.9*vrail", "let clear_from = 0"]
    for control in controls:
        lines += [f"meas tran released when v({control})=vhigh rise=1 from={start:.3f}n",
                  "if released > clear_from", "  let clear_from = released", "end"]
    return lines + [f"meas tran rising when v(rwlacc)=vlow rise=1 from={start:.3f}n",
                    f"meas tran risen when v(rwlacc)=vhigh rise=1 from={start:.3f}n",
                    f"let clear_from = clear_from + {EDGE_CLEAR}e-9", f"let clear_to = rising - {EDGE_CLEAR}e-9",
                    f"let clear_again = risen + {EDGE_CLEAR}e-9", f"let phase_end = {start + HIGH_MIN}e-9"]


def drawn_max(current, node, kick):
    """The largest current that the cells draw in the windows of drawn_lines, kept in drawn.

    A 0 V source also carries the charge of the cells' junctions whenever RBL moves. Their
    capacitance is taken from the precharge release at kick (ns), while the cells are still
    settled, and its current is taken out before the windows are searched.
    """
    return [f"meas tran kick integ {current} from={kick - 0.1:.3f}n to={kick + 0.9:.3f}n",
            f"meas tran kick_from find {node} at={kick - 0.1:.3f}n",
            f"meas tran kick_to find {node} at={kick + 0.9:.3f}n",
            "let junctions = kick/(kick_to - kick_from)",
            f"let net = {current} - junctions*deriv({node})",
            "meas tran early max net from=$&clear_from to=$&clear_to",
            "meas tran later max net from=$&clear_again to=$&phase_end",
            "let drawn = early", "if later > early", "  let drawn = later", "end"]


def readport():
    """Both read ports reading a 1 against 127 zeros: RWL to RBL at half the rail."""
    lines = ["* orolinestore read-port comparison: a read of 1 against 127 zeros",
             "* Written by benches/stimulus.py; edit that script, not this file.", ""]
    lines += [f".include ../spice/{block}.spice" for block in ("wiring", "bitcell", "bitcell_usual")]
    lines += [f".include {KIT_CELLS}", "", ".param vdd=1.8 vdda=1.8", "", ".options method=gear", "",
              "VVDD VDD VSS {vdd}", "VVDDA VDDA VSS {vdda}", "VBUF VBUF VSS {vdd}", "VGND VSS 0 0", ""]
    edge = 2.0
    lines.append("* controls: precharge off, RWL 1 ns after it")
    column_controls({"PCHB": [(0.0, 0), (edge, 1)], "RWLACC": [(0.0, 0), (edge + 1.0, 1)]}, lines)
    for port, cell in (("reconfigured", "bitcell"), ("usual", "bitcell_usual")):
        prefix = port[0]
        lines += ["", f"* {port} port: row {ROWS - 1} holds 1, the other {ROWS - 1} hold 0",
                  f"X{prefix}pre RBL{prefix} PCHB VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58"]
        column_cells(prefix, cell, f"RBL{prefix}", f"RBL{prefix}", [0] * (ROWS - 1) + [1],
                     ["VSS"] * (ROWS - 1) + ["RWLACC"], lines)
    run = ["save v(vdd) v(rwlacc) v(rblr) v(rblu)", f"tran 0.01n {edge + 8.0:.3f}n 0 0.02n",
           "let vrail = v(vdd)[0]", "let vhalf = vrail/2",
           f"meas tran edge when v(rwlacc)=vhalf rise=1"]
    for port in ("reconfigured", "usual"):
        run += [f"meas tran discharged when v(rbl{port[0]})=vhalf fall=1 from={edge:.3f}n",
                f"let {port}_read_ps = (discharged - edge)*1e12", f'echo "{port}_read_ps = $&{port}_read_ps"']
    run += ["let slower_ps = reconfigured_read_ps - usual_read_ps", 'echo "slower_ps = $&slower_ps"',
            "set wr_singlescale", "set wr_vecnames", "wrdata readport.txt v(rwlacc) v(rblr) v(rblu)"]
    lines += ["", ".control"] + run + [".endc", ".end", ""]
    return lines


def access():
    """Reads 1 on row 125, 0 on row 126 and 1 on row 127, with column 14's other cells all 0, then all 1."""
    pattern = Pattern(high=HIGH_MIN, low=LOW_MIN, start=PREROLL)
    pattern.cycle(read=ONE_ROW)
    read_zero = pattern.cycle(read=ZERO_ROW)
    read_one = pattern.cycle(read=ROW)
    closes_zero = read_zero + HIGH_MIN + LATCH_CLOSE
    closes = read_one + HIGH_MIN + LATCH_CLOSE
    stop = closes + 0.5

    lines = harness("orolinestore access-time testbench",
                    ["* Written by benches/stimulus.py; edit that script, not this file.",
                     f"* CLK high {HIGH_MIN} ns and low {LOW_MIN} ns, the datasheet's shortest, so a late bit is lost as in a chip."])
    lines += ["", ".param background=0", ""] + pattern.sources() + [""]
    # Only column 14 has cells in rows 125 and 126, so the first read sets DOUT14 alone and
    # the read of row 126 leaves all 16 DOUTs at 0 before the read of row 127.
    lines += [f"* row {ROW} holds 1, and column {COLUMN} holds 1 in row {ONE_ROW}, 0 in row {ZERO_ROW}"
              " and the background in the others"]
    fixed = {ROW: "1", ONE_ROW: "1", ZERO_ROW: "0"}
    for row in range(ROWS):
        for column in (range(COLUMNS) if row == ROW else [COLUMN]):
            lines += store(row, column, fixed.get(row, "background"))
    douts = " ".join(f"v(dout{bit})" for bit in range(COLUMNS))
    cells = stored_cells({ROW: 0xFFFF, ONE_ROW: 1 << COLUMN, ZERO_ROW: 0}, 0)
    # A 0.1 ns step cap moves tacc by 3 ps against 0.05 ns, at three quarters of the CPU time.
    run = ["save " + douts + f" v(clk) v(vdd) v(vdda) v(xdut.rwl{ROW})",
           *("save " + " ".join(cell_node(*cell[:2], "q") for cell in cells[start:start + 16])
             for start in range(0, len(cells), 16)),
           f"tran 0.1n {stop:.3f}n 0 0.1n",
           "let vrail = v(vdd)[0]", "let vhalf = vrail/2",
           f"meas tran clock_zero when v(clk)=vhalf rise=1 from={read_zero - 1:.3f}n",
           f"meas tran clock when v(clk)=vhalf rise=1 from={read_one - 1:.3f}n",
           f"meas tran wordline when v(xdut.rwl{ROW})=vhalf rise=1 from={read_one - 1:.3f}n",
           "let slowest = 0"]
    # a bit that has not risen when the latch closes is lost: a huge time
    for bit in range(COLUMNS):
        run += ["let arrival = 1e-6",
                f"meas tran arrival when v(dout{bit})=vhalf rise=1 from={read_one:.3f}n to={closes:.3f}n",
                "if arrival > slowest", "  let slowest = arrival", "end"]
    # The read of 0 right after a read of 1 meets the unaccessed ones' inner nodes still
    # recharging from RBL. DOUT14 must fall from that 1, and every DOUT must stay at 0 from
    # the access time, when DOUT is due, until the latch closes.
    run += ["let falling = 1e-6",
            f"meas tran falling when v(dout{COLUMN})=vhalf fall=1 from={read_zero:.3f}n to={closes_zero:.3f}n"]
    for bit in range(COLUMNS):
        run += ["let level = vrail", f"meas tran level max v(dout{bit}) from={read_zero + TACC:.3f}n to={closes_zero:.3f}n",
                "if level > 0.2*vrail", "  let falling = 1e-6", "end"]
    run += ["let tacc_rise_ns = (slowest - clock)*1e9", "let tacc_fall_ns = (falling - clock_zero)*1e9",
            "let tacc_ns = tacc_rise_ns", "if tacc_fall_ns > tacc_ns", "  let tacc_ns = tacc_fall_ns", "end",
            "let wordline_ns = (wordline - clock)*1e9"]

    def case(background):
        # a cell that the operating point left flipped fails the run
        check = ["let upset = 0"] + held([(row, column, background if bit is None else bit)
                                          for row, column, bit in none_background(cells)], "upset")
        return run + check + ["if upset > 0", "  let tacc_ns = 1000", "end", 'echo "upset_cells = $&upset"',
                              'echo "tacc_rise_ns = $&tacc_rise_ns"', 'echo "tacc_fall_ns = $&tacc_fall_ns"',
                              'echo "tacc_ns = $&tacc_ns"', 'echo "wordline_ns = $&wordline_ns"']

    lines += ["", ".control"] + case(0) + ["alterparam background=1", "reset"] + case(1) + [".endc", ".end", ""]
    return lines


def wake(plot=False):
    """Wake from a collapsed VDDP with CLK low, first read edge at tWK."""
    lines = harness("orolinestore wake testbench" + (", waveforms for the datasheet" if plot else ""),
                    ["* Written by benches/stimulus.py; edit that script, not this file."])
    memory = {ROW: 0xFFFF, COVER[0]: 0}
    pattern = Pattern(high=HIGH_MIN, low=ACCESS_LOW, start=WAKE_START + WAKE_TIME)
    # SLEEP is high from the operating point on, so the wake starts with both header
    # stages off and VDDP held at VSS by its discharge device.
    pattern.changes["SLEEP"] = [(0.0, 1)]
    pattern.set("SLEEP", 0, WAKE_START)
    first = pattern.cycle(read=ROW)
    second = pattern.cycle(read=COVER[0])
    stop = second + pattern.period
    lines += [""] + pattern.sources() + [""] + initial(memory, 0)

    douts = " ".join(f"v(dout{bit})" for bit in range(COLUMNS))
    run = ["save " + douts + " v(clk) v(vdd) v(sleep) v(ready) v(xdut.vddp) i(vsup)", f"tran 0.05n {stop:.3f}n 0 0.1n",
           "let vrail = v(vdd)[0]", "let vhalf = vrail/2",
           "meas tran asleep when v(sleep)=vhalf fall=1",
           "* a wake that does not start from a discharged VDDP fails",
           f"meas tran vddp_start find v(xdut.vddp) at={WAKE_START:.3f}n",
           "echo \"vddp_start_v = $&vddp_start\"",
           "let ready_at_edge = 0",
           f"meas tran ready_at_edge find v(ready) at={first + 0.2:.3f}n",
           "let slowest = 0"]
    for bit in range(COLUMNS):
        run += ["let arrival = 1e-6",
                f"meas tran arrival when v(dout{bit})=vhalf rise=1 from={first:.3f}n to={first + HIGH_MIN + LATCH_CLOSE:.3f}n",
                "if arrival > slowest", "  let slowest = arrival", "end"]
    run += ["* a READY still low at the first edge fails", "if ready_at_edge < 0.8*vrail", "  let slowest = 1e-6", "end",
            "if vddp_start > 0.1", "  let slowest = 1e-6", "end",
            "* the following read of 0 on column 14", "let level = vrail",
            f"meas tran level find v(dout{COLUMN}) at={second + pattern.period - 0.3:.3f}n",
            "if level > 0.2*vrail", "  let slowest = 1e-6", "end",
            "* the supply current flows out of the source's positive node, so it is negative",
            "let peak = 0", f"meas tran peak min i(vsup) from={WAKE_START:.3f}n to={first:.3f}n",
            "let twake_ns = (slowest - asleep)*1e9", "let ipeak_ma = abs(peak)*1e3",
            'echo "twake_ns = $&twake_ns"', 'echo "ipeak_ma = $&ipeak_ma"']
    if plot:
        run += ["set wr_singlescale", "set wr_vecnames",
                f"wrdata wake.txt v(sleep) v(xdut.vddp) v(ready) v(clk) v(dout{COLUMN}) i(vsup)"]
    lines += ["", ".control"] + run + [".endc", ".end", ""]
    return lines


class HeldClock(Pattern):
    """A pattern whose CLK is high from the start until it falls at a given time."""

    def __init__(self, fall, **timing):
        super().__init__(**timing)
        self.clock_high_at_start = True
        self.fall = fall

    def clock(self):
        return [(0.0, 1), (self.fall, 0)] + super().clock()[1:]


def wake_high():
    """Wake with CLK high and the write port's latches aimed at row 127 with opposite data."""
    fall = WAKE_START + HELD_HIGH
    read = fall + ACCESS_LOW
    pattern = HeldClock(fall, high=HIGH_MIN, low=ACCESS_LOW, start=read)
    pattern.changes["SLEEP"] = [(0.0, 1)]
    pattern.set("SLEEP", 0, WAKE_START)
    pattern.cycle(read=ROW)
    stop = read + pattern.period
    memory = {ROW: CHECKERBOARD}
    aimed = CHECKERBOARD ^ 0xFFFF

    lines = harness("orolinestore wake testbench, CLK high through the wake",
                    ["* Written by benches/stimulus.py; edit that script, not this file."])
    lines += [""] + pattern.sources() + [""] + initial(memory, 0)

    # A latch left to itself powers up at 0 in ngspice, so the bench aims each one while
    # VDDP passes 0.5 to 1.2 V. The current is a few percent of what the WEN latch's reset
    # device sinks at that VDDP, and it stops before the periphery is up.
    lines += ["", f"* write port's latches aimed at row {ROW} with data {aimed:#06x}",
              f".param aim={AIM_CURRENT}",
              "BWINDOW WINDOW VSS V = 0.25*(1+tanh((v(xdut.vddp)-0.5)/0.05))*(1-tanh((v(xdut.vddp)-1.2)/0.05))",
              "BAIMWEN VSS xdut.xctrl.wen_l I = {aim}*v(window)"]
    targets = [(f"wa{bit}", f"xlwa{bit}", (ROW >> bit) & 1) for bit in range(BITS)]
    targets += [(f"dl{bit}", f"xld{bit}", (aimed >> bit) & 1) for bit in range(COLUMNS)]
    # the storage node holds the inverse of the latched bit
    for net, latch, bit in targets:
        ends = f"xdut.xctrl.{latch}.store VSS" if bit else f"VSS xdut.xctrl.{latch}.store"
        lines.append(f"BAIM{latch.upper()} {ends} I = {{aim}}*v(window)")

    outputs = ["v(xdut.xctrl.wen_l)"] + [f"v(xdut.{'wal' if net.startswith('wa') else 'dl'}{net[2:]})" for net, _, _ in targets]
    wordlines = [f"v(xdut.wwl{row})" for row in range(ROWS)]
    saves = ["v(vdd)", "v(ready)", *(f"v(dout{bit})" for bit in range(COLUMNS)), *outputs, *wordlines]
    run = ["save " + " ".join(saves[index:index + 16]) for index in range(0, len(saves), 16)]
    run += [f"tran 0.05n {stop:.3f}n 0 0.1n", "let vrail = v(vdd)[0]", "let lost_bits = 0", "",
            "* the case tests nothing unless READY rose with CLK high and every latch",
            "* without a reset came up where it was aimed",
            "let misses = 0", f"meas tran ready_early find v(ready) at={fall - READY_AHEAD:.3f}n",
            "if ready_early < 0.8*vrail", "  let misses = misses + 1", "end"]
    for net, _, bit in targets:
        node = f"v(xdut.{'wal' if net.startswith('wa') else 'dl'}{net[2:]})"
        run += [f"meas tran latched find {node} at={fall - 0.5:.3f}n",
                f"if latched {'<' if bit else '>'} {'0.8' if bit else '0.2'}*vrail", "  let misses = misses + 1", "end"]
    run += ["let lost_bits = lost_bits + 100*misses", "",
            "* every write wordline stays down until the read",
            "let row = 0", f"while row < {ROWS}",
            f"  meas tran wordline max v(xdut.wwl$&row) from=0 to={read:.3f}n",
            "  if wordline > 0.1*vrail", "    let lost_bits = lost_bits + 1", "  end",
            "  let row = row + 1", "end", "",
            f"* row {ROW} read back"]
    sample = read + pattern.period - 0.3
    for bit in range(COLUMNS):
        stored = (memory[ROW] >> bit) & 1
        run += [f"meas tran level find v(dout{bit}) at={sample:.3f}n",
                f"if level {'<' if stored else '>'} {0.8 if stored else 0.2}*vrail", "  let lost_bits = lost_bits + 1", "end"]
    run += [f"meas tran wen_latch max v(xdut.xctrl.wen_l) from={WAKE_START:.3f}n to={fall:.3f}n",
            'echo "wen_latch_v = $&wen_latch"', 'echo "aim_misses = $&misses"', 'echo "lost_bits = $&lost_bits"']
    lines += ["", ".control"] + run + [".endc", ".end", ""]
    return lines


def sleep():
    """Into the sleep steady state at 85 C; the array current scaled to 16 columns."""
    pattern = Pattern(high=HIGH_MIN, low=ACCESS_LOW)
    pattern.set("SLEEP", 1, SLEEP_START)
    memory = {row: CHECKERBOARD if row % 2 else CHECKERBOARD ^ 0xFFFF for row in range(ROWS)}
    lines = harness("orolinestore sleep-current testbench",
                    ["* Written by benches/stimulus.py; edit that script, not this file.",
                     f"* The array netlist holds {CELLS} real cells: column {COLUMN} and row {ROW}."], bypass=False)
    lines += [""] + pattern.sources() + [""] + initial(memory, 0)
    window = f"from={SLEEP_STOP - SLEEP_WINDOW:.3f}n to={SLEEP_STOP:.3f}n"
    # the power-good detector's pull-down stack, through its SLEEP-gated device
    detector = "@m.xdut.xheader.xmn_det_sleep.msky130_fd_pr__nfet_01v8[id]"
    lines += ["", ".control", f"save v(xdut.vddp) i(vsup) i(vsupa) {detector}", f"tran 0.5n {SLEEP_STOP:.3f}n 0 2n",
              f"meas tran periphery avg i(vsup) {window}", f"meas tran array avg i(vsupa) {window}",
              f"meas tran vddp avg v(xdut.vddp) {window}", f"meas tran detector avg {detector} {window}",
              "let detector_na = detector*1e9",
              f"let column = -array*{ROWS}/{CELLS}",
              "let isleep_ua = (16*column - periphery)*1e6", "let periphery_ua = -periphery*1e6",
              "let column_ua = column*1e6", "let vddp_v = vddp"]
    lines += [f'echo "{name} = $&{name}"' for name in ("isleep_ua", "periphery_ua", "column_ua", "vddp_v", "detector_na")]
    lines += [".endc", ".end", ""]
    return lines


def power():
    """Write and read alternating on row 127 at 50 MHz; both supplies over whole cycles."""
    pattern = Pattern(high=10.0, low=10.0)
    data = [CHECKERBOARD, CHECKERBOARD ^ 0xFFFF]
    for cycle in range(POWER_WARM + POWER_CYCLES):
        if cycle % 2 == 0:
            pattern.cycle(write=(ROW, data[cycle // 2 % 2]))
        else:
            pattern.cycle(read=ROW)
    start = pattern.edges[POWER_WARM]
    stop = start + POWER_CYCLES * pattern.period
    lines = harness("orolinestore supply-power testbench",
                    ["* Written by benches/stimulus.py; edit that script, not this file."])
    lines += [""] + pattern.sources() + [""] + initial({ROW: data[1]}, 0)
    lines += ["", ".control", "save v(vdd) v(vdda) i(vsup) i(vsupa)", f"tran 0.2n {stop:.3f}n 0 0.2n",
              "let drawn = -(v(vdd)*i(vsup) + v(vdda)*i(vsupa))",
              f"meas tran average avg drawn from={start:.3f}n to={stop:.3f}n",
              "let power_uw = average*1e6", 'echo "power_uw = $&power_uw"']

    # each cycle from its rising edge to the next, the precharge after it included
    edges = pattern.edges[POWER_WARM:] + [stop]
    for kind in ("write", "read"):
        first = 0 if kind == "write" else 1
        cycles = range(first, POWER_CYCLES, 2)
        for index in cycles:
            lines.append(f"meas tran {kind}{index} integ drawn from={edges[index]:.3f}n to={edges[index + 1]:.3f}n")
        total = " + ".join(f"{kind}{index}" for index in cycles)
        lines += [f"let {kind}_energy_pj = ({total})/{len(cycles)}*1e12", f'echo "{kind}_energy_pj = $&{kind}_energy_pj"']

    # the highest VDD current of a write cycle, which the write margin bench draws from VDDP
    lines.append("let write_peak = 0")
    for index in range(0, POWER_CYCLES, 2):
        lines += [f"meas tran drawn_peak min i(vsup) from={edges[index]:.3f}n to={edges[index + 1]:.3f}n",
                  "if drawn_peak < 0 - write_peak", "  let write_peak = 0 - drawn_peak", "end"]
    lines += ["let write_peak_ma = write_peak*1e3", 'echo "write_peak_ma = $&write_peak_ma"', ".endc", ".end", ""]
    return lines


def linebuffer():
    """A line buffer at 50 MHz: a write and a read of different words in every cycle.

    Only row 127 has 16 real cells. It holds 0xFFFF and is read in every other cycle, and
    the other reads fetch column-14 rows whose other bits read 0, so the reads discharge half
    the RBLs on average, as random data would. DOUT toggles every bit in every cycle, twice
    as often as random data, so the figure is high by that share.
    """
    pattern = Pattern(high=10.0, low=10.0)
    data = [CHECKERBOARD, CHECKERBOARD ^ 0xFFFF]
    initial_memory = {ROW: 0xFFFF}
    memory, samples = dict(initial_memory), []
    for cycle in range(POWER_WARM + POWER_CYCLES):
        read = ROW if cycle % 2 == 0 else COVER[(cycle + 4) % len(COVER)]
        write = (COVER[cycle % len(COVER)], data[cycle % 2])
        edge = pattern.cycle(write=write, read=read)
        samples += [(edge + pattern.period - 0.3, bit, (memory.get(read, 0) >> bit) & 1) for bit in checked(read)]
        memory[write[0]] = write[1]
    start = pattern.edges[POWER_WARM]
    stop = start + POWER_CYCLES * pattern.period
    lines = harness("orolinestore line-buffer power testbench",
                    ["* Written by benches/stimulus.py; edit that script, not this file."])
    lines += [""] + pattern.sources() + [""] + initial(initial_memory, 0)
    cells = stored_cells(initial_memory, 0)
    lines += ["", ".control", "save v(vdd) v(vdda) i(vsup) i(vsupa) " + " ".join(f"v(dout{bit})" for bit in range(COLUMNS)),
              *("save " + " ".join(cell_node(*cell[:2], "q") for cell in cells[start:start + 16])
                for start in range(0, len(cells), 16)),
              f"tran 0.2n {stop:.3f}n 0 0.2n",
              "let drawn = -(v(vdd)*i(vsup) + v(vdda)*i(vsupa))",
              f"meas tran average avg drawn from={start:.3f}n to={stop:.3f}n",
              "let power_uw = average*1e6", "",
              "* every read is checked, so the power is that of a working macro",
              "let vrail = v(vdd)[0]", "let vhalf = vrail/2", "let errors = 0", *held(cells, "errors"),
              *check_lines(samples),
              'echo "power_uw = $&power_uw"', 'echo "errors = $&errors"', ".endc", ".end", ""]
    return lines


def read_port(name):
    """Sizes and junctions of a bitcell read-port device, as spice/bitcell.spice gives them."""
    for line in (HERE.parent / "spice" / "bitcell.spice").read_text().splitlines():
        if line.startswith(name + " "):
            return " ".join(word for word in line.split() if "=" in word)
    raise ValueError(f"{name} not found in spice/bitcell.spice")


def readmc():
    """Column read with mismatch: RWL to DOUT, the worse of both backgrounds, and a read of 0 after a 1."""
    lines = ["* orolinestore column read time with mismatch",
             "* Written by benches/stimulus.py; edit that script, not this file.",
             "* Column a holds 0 in rows 0-126 and 1 in row 127, and reads row 127 in both cycles.",
             "* Column b holds 1 in rows 0-126 and 0 in row 127: it reads the 1 of row 0, then the 0",
             "* of row 127 against 127 ones while their inner nodes recharge from that first read.",
             "* The accessed cells are bitcells. The unaccessed ones are their read ports as one kit",
             "* device pair with m, so they share one mismatch draw, which widens the spread of",
             "* their summed leakage and loading against separate cells.", ""]
    lines += [f".include ../spice/{block}.spice" for block in ("wiring", "bitcell", "rsense")]
    lines += [f".include {KIT_CELLS}", "", ".param vdd=1.8 vdda=1.8", "",
              "VVDD VDD VSS {vdd}", "VVDDA VDDA VSS {vdda}", "VBUF VBUF VSS {vdd}", "VGND VSS 0 0"]
    # two cycles: precharge until 2 ns and 16 ns, evaluate for the shortest high time
    first, second = 2.0, 2.0 + HIGH_MIN + LOW_MIN
    controls = {
        "PCHB": [(0.0, 0), (first, 1), (first + HIGH_MIN + 1.0, 0), (second, 1), (second + HIGH_MIN + 1.0, 0)],
        "OLE": [(0.0, 0), (first + 0.2, 1), (first + HIGH_MIN, 0), (second + 0.2, 1), (second + HIGH_MIN, 0)],
        "RWLLAST": [(0.0, 0), (first + 0.4, 1), (first + HIGH_MIN + 0.5, 0), (second + 0.4, 1), (second + HIGH_MIN + 0.5, 0)],
        "RWLFIRST": [(0.0, 0), (first + 0.4, 1), (first + HIGH_MIN + 0.5, 0)],
        "RWLSECOND": [(0.0, 0), (second + 0.4, 1), (second + HIGH_MIN + 0.5, 0)],
    }
    pattern = Pattern(HIGH_MIN, LOW_MIN)
    lines += ["", "* controls through kit buffers, sized as the macro's drivers"]
    for name, points in controls.items():
        lines += pattern.source(name, points)
        size = 8 if name == "PCHB" else 4
        lines.append(f"XB{name} {name}_SRC VSS VSS VBUF VBUF {name} sky130_fd_sc_hd__buf_{size}")
    storage, select = read_port("XRS"), read_port("XRW")
    for prefix, background, accessed in (("a", 0, {ROWS - 1: ("RWLLAST", 1)}),
                                         ("b", 1, {0: ("RWLFIRST", 1), ROWS - 1: ("RWLSECOND", 0)})):
        rbl = f"RBL{prefix.upper()}"
        rest = ROWS - len(accessed)
        # the unaccessed rows' wordlines and the write bitlines sit at fixed levels here, so
        # RBL's coupling to them is capacitance to ground
        lines += ["", f"* column {prefix}",
                  f"VWBL{prefix} WBL{prefix} VSS {{vdd}}", f"VWBLB{prefix} WBLB{prefix} VSS {{vdd}}",
                  "* RBL wiring at the corner, from the tile's extraction (spice/wiring.txt)",
                  f"C{prefix}wire {rbl} VSS {array_netlist.wiring('RBL', rest, len(accessed))}"]
        for row, (rwl, data) in accessed.items():
            lines.append(f"X{prefix}{row} VSS {rwl} WBL{prefix} WBLB{prefix} {rbl} VDDA VSS bitcell")
            lines.append(f".ic v(x{prefix}{row}.q)={{{data}*vdda}} v(x{prefix}{row}.qb)={{{1 - data}*vdda}}")
        gate = "VDDA" if background else "VSS"
        lines += [f"* the other {rest} cells, holding {background}",
                  f"X{prefix}RS {rbl} {gate} RX{prefix} VSS sky130_fd_pr__nfet_01v8 {storage} m={rest}",
                  f"X{prefix}RW RX{prefix} VSS VSS VSS sky130_fd_pr__nfet_01v8 {select} m={rest}"]
        lines += [f"X{prefix}sense {rbl} PCHB OLE VSS DOUT{prefix} VDD VDD VSS rsense",
                  f".ic v(x{prefix}sense.ln)=0",
                  f"C{prefix}out DOUT{prefix} VSS 20f",
                  f"XFF{prefix} VSS DOUT{prefix} VSS VSS VBUF VBUF Q{prefix} sky130_fd_sc_hd__dfxtp_1"]
    stop = second + HIGH_MIN + 0.5
    lines += ["", ".control", "save v(douta) v(doutb) v(rwllast) v(rwlfirst) v(vdd)",
              f"tran 0.02n {stop:.3f}n 0 0.05n", "let vrail = v(vdd)[0]", "let vhalf = vrail/2",
              # The output latches start at 0. Column b's 1 has to be out by the first latch
              # closing, and its 0 must then hold DOUT low from one column budget after RWL
              # until the second closing. A droop that trips the sense inverter before then
              # leaves DOUT high, because the half keeper lets go, so the window still catches it.
              "let read0_fail = 0", "let level = vrail",
              f"meas tran level max v(doutb) from={second + 0.4 + COLUMN_BUDGET:.3f}n to={second + HIGH_MIN:.3f}n",
              "if level > 0.2*vrail", "  let read0_fail = 1", "end",
              f"meas tran start_a when v(rwllast)=vhalf rise=1 from={second:.3f}n",
              f"meas tran start_b when v(rwlfirst)=vhalf rise=1 from={first:.3f}n",
              "let arrival_a = 1e-6", "let arrival_b = 1e-6",
              f"meas tran arrival_a when v(douta)=vhalf rise=1 from={second:.3f}n to={second + HIGH_MIN:.3f}n",
              f"meas tran arrival_b when v(doutb)=vhalf rise=1 from={first:.3f}n to={first + HIGH_MIN:.3f}n",
              "let column_a = arrival_a - start_a", "let column_b = arrival_b - start_b",
              "let tcol_ns = column_a*1e9", "if column_b > column_a", "  let tcol_ns = column_b*1e9", "end",
              "let read0_level_v = level",
              'echo "tcol_ns = $&tcol_ns"', 'echo "read0_fail = $&read0_fail"', 'echo "read0_level_v = $&read0_level_v"',
              ".endc", ".end", ""]
    return lines


ACCESS_LOW = 8.0  # ns
FUNCTION_STEP = 0.5  # ns, the longest time step of the function bench
# ns of CLK low before the first edge: the first inputs, launched at 0.5 ns, are set up
# about 0.8 ns before it at the pins, three times the datasheet's tSU
PREROLL = 1.5
ZERO_ROW = ROW - 1  # the read of 0 against 127 ones
ONE_ROW = ROW - 2  # the access bench's read of 1 just before that read of 0
LATCH_CLOSE = 0.3  # ns after CLK falls, by which the output latch has closed
WAKE_START = 3.0  # ns, SLEEP falls
SLEEP_START, SLEEP_STOP, SLEEP_WINDOW = 5.0, 400.0, 100.0  # ns
POWER_WARM, POWER_CYCLES = 2, 4
CELLS = ROWS + COLUMNS - 1
GEAR = ["* Gear integration: the trapezoidal rule rings in the currents of the 0 V sources",
        "* that stand between each RBL and its unaccessed cells.", ".options method=gear"]
EDGE_CLEAR = 0.3  # ns around a control edge where junction charge swamps the leakage
DROOP_WINDOW = 10.0  # ns of droop after the accessed RWL edge
STEP_SETTLE = 0.5  # ns after the RWL edge at half the rail, where the step is taken
EDGE_LOW = 0.1  # of the rail: the RWL edge has not begun below this
HELD_HIGH = 20.0  # ns of CLK high after SLEEP falls, past READY at every corner
READY_AHEAD = 3.0  # ns of CLK high that must follow READY
HOLD_SIEMENS, HOLD_RELEASE = "1m", "100p"  # the stored data's pull in the operating point, and its release
AIM_CURRENT = "5u"  # A into each aimed latch while VDDP passes 0.5 to 1.2 V

HIGH_MIN, LOW_MIN = 8.0, 6.0  # ns, shortest clock high and low times
TACC = 7.0  # ns, the specification's read access time
COLUMN_BUDGET = 5.4  # ns from RWL to DOUT: 7 ns of access less 1.6 ns of CLK to RWL
SLEEP_LENGTH = 30.0  # ns of SLEEP high, over four times the 6.3 ns that VDDP takes to collapse at ss_cold
WAKE_TIME = 15.0  # ns, tWK


def main():
    makers = {"function": function, "leakage": leakage, "droop": droop, "access": access, "wake": wake,
              "wake_high": wake_high, "readport": readport, "sleep": sleep, "power": power, "readmc": readmc,
              "wake_plot": lambda: wake(plot=True), "linebuffer": linebuffer}
    for name, maker in makers.items():
        (HERE / f"{name}.sp").write_text("\n".join(maker()))


if __name__ == "__main__":
    main()
