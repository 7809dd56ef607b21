#!/usr/bin/env python3
"""The timed model's parameters from block runs at one corner, and the model against the access deck.

Run by signoff as the model bench, in $SIGNOFF_DIR, with the corner's header and cells. MODEL_STEPS=blocks
stops after the parameter file (make model), and MODEL_STEPS=hold runs the periphery alone for the output hold.
"""

import importlib.util
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
import stimulus  # noqa: E402

ROWS, COLUMNS, BITS = stimulus.ROWS, stimulus.COLUMNS, stimulus.BITS
COLUMN, ROW, ZERO_ROW = stimulus.COLUMN, stimulus.ROW, stimulus.ZERO_ROW
HIGH_MIN, LOW_MIN = stimulus.HIGH_MIN, stimulus.LOW_MIN

# spice/array.py shares its name with a standard module, so it is loaded by path
_spec = importlib.util.spec_from_file_location("array_netlist", ROOT / "spice" / "array.py")
array_netlist = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(array_netlist)

# The block runs behind the access time, the output hold and READY take the corner's process
# and temperature at both ends of the datasheet's supply range, VDDA equal to VDD, and the
# model interpolates between them. The sleep and retention runs stay at the corner's rails.
SUPPLY_ENDS = (("low", 1.62), ("high", 1.98))  # V

DRIVE_OHMS = 10  # RBL driver for the current sweep and the charge ramp
RAMP_NS = 4.0  # charge ramp, about the pace of a read
RAMP_LOW = 0.2  # V, where the charge ramp ends
SWEEP_STEP = 0.005  # V
DOUT_LOAD = "20f"
RETENTION_STEP = 0.005  # V
RETENTION_HELD = 0.5  # of VDDA: a cell whose Q and QB sit closer than this has lost its state
SLEEP_STOP, SLEEP_WINDOW = 150.0, 50.0  # ns
WAKE_START = stimulus.WAKE_START
WAKE_TIME = stimulus.WAKE_TIME
HOLD_LEVEL = 0.9  # of the rail: DOUT has left an old 1 when it falls through this
PRECHARGE_OFF, WORDLINE_UP = 2.0, 3.0  # ns, in the column read
READ_WINDOW = 6.0  # ns after RWL, past the column read at every corner
STEP = 0.05  # ns, the longest time step of the column's transients
NGSPICE_INIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
                "set ngbehavior=hsa", "set wr_singlescale", "set wr_vecnames"]


class Failed(Exception):
    pass


class Corner:
    def __init__(self):
        environ = os.environ
        try:
            self.name = environ["SIGNOFF_CORNER"]
            self.vdd = float(environ["SIGNOFF_VDD"])
            self.vdda = float(environ.get("SIGNOFF_VDDA", environ["SIGNOFF_VDD"]))
            self.header = environ["SIGNOFF_HEADER"]
            self.netlist = environ["SIGNOFF_NETLIST"]
            self.folder = Path(environ.get("SIGNOFF_DIR", "."))
        except KeyError as missing:
            raise Failed(f"{missing} is not set; run through signoff sim") from None
        self.kit_cells = os.path.expandvars(stimulus.KIT_CELLS)

    def includes(self):
        return [f".include {self.header}", f".include {self.netlist}", f".include {self.kit_cells}"]


def run_deck(corner, name, lines, expected, cpu):
    """Runs one deck in its own folder, adding its CPU seconds to cpu; returns the echoed figures and the folder."""
    folder = corner.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(NGSPICE_INIT) + "\n")
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    log = folder / f"{name}.log"
    start = os.times()
    result = subprocess.run(["ngspice", "-b", deck.name, "-o", log.name], cwd=folder,
                            stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    end = os.times()
    cpu[name] = (end.children_user + end.children_system) - (start.children_user + start.children_system)
    text = log.read_text(errors="replace") if log.exists() else ""
    if result.returncode != 0:
        raise Failed(f"{name}: ngspice exit status {result.returncode}, see {log}")
    for line in text.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "timestep too small" in lowered or "simulation(s) aborted" in lowered:
            raise Failed(f"{name}: {line.strip()}, see {log}")
    values = {}
    for match in re.finditer(r"^(\w+) = (\S+)", text, re.MULTILINE):
        try:
            values[match.group(1)] = float(match.group(2))
        except ValueError:
            pass
    missing = [key for key in expected if key not in values or not math.isfinite(values[key])]
    if missing:
        raise Failed(f"{name}: no figure {', '.join(missing)}, see {log}")
    return values, folder


def read_table(path):
    """wrdata with one scale column and vector names on the first line."""
    rows = path.read_text().split("\n")
    names = rows[0].split()
    columns = {name: [] for name in names}
    for row in rows[1:]:
        fields = row.split()
        if len(fields) != len(names):
            continue
        for name, field in zip(names, fields):
            columns[name].append(float(field))
    return columns


def interpolate(xs, ys, x):
    """Linear interpolation in a table whose xs rise or fall monotonically."""
    if xs[0] > xs[-1]:
        xs, ys = xs[::-1], ys[::-1]
    if x <= xs[0]:
        return ys[0]
    if x >= xs[-1]:
        return ys[-1]
    low, high = 0, len(xs) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if xs[middle] <= x:
            low = middle
        else:
            high = middle
    share = (x - xs[low]) / (xs[high] - xs[low]) if xs[high] != xs[low] else 0.0
    return ys[low] + share * (ys[high] - ys[low])


def buffered(name, points, size=4):
    """A control through a kit buffer on the bench supply, as the column benches drive theirs."""
    pattern = stimulus.Pattern(HIGH_MIN, LOW_MIN)
    return pattern.source(name, points) + [
        f"XB{name} {name}_SRC VSS VSS VBUF VBUF {name} sky130_fd_sc_hd__buf_{size}"]


def dout_load(net, index):
    return [f"CL{index} {net} VSS {DOUT_LOAD}",
            f"XFF{index} VSS {net} VSS VSS VBUF VBUF Q{index} sky130_fd_sc_hd__dfxtp_1"]


# column: read current, keeper, trip point, charge, sense to DOUT

def supply_lines(volts):
    """The header sets the corner's own rails; a block run at one end of the range overrides them."""
    return [f".param vdd={volts:g} vdda={volts:g}"]


def next_end(volts):
    """Control lines that rebuild the circuit at the other end of the range."""
    return [f"alterparam vdd={volts:g}", f"alterparam vdda={volts:g}", "reset"]


def column_lines(corner, sense):
    """128 drawn cells holding 1 on one RBL, row 127 read, and its sense and DOUT load if sense.

    For the charge ramp RBL is driven through DRIVE_OHMS from DRV with RWL high. With the
    parameter read at 1 the resistor opens to a teraohm and the controls switch for a read:
    precharge off at 2 ns, RWL up at 3 ns.
    """
    lines = corner.includes() + supply_lines(SUPPLY_ENDS[0][1])
    lines += ["", ".param read=0", ".options method=gear klu noopiter", "",
              "VVDD VDD VSS {vdd}", "VVDDA VDDA VSS {vdda}", "VBUF VBUF VSS {vdd}", "VGND VSS 0 0",
              "VWBL WBL VSS {vdd}", "VWBLB WBLB VSS {vdd}", ""]
    lines.append("* controls, high in the ramp")
    for name, points, size in (("PCHB", [(0.0, 0), (PRECHARGE_OFF, 1)], 8), ("RWLACC", [(0.0, 0), (WORDLINE_UP, 1)], 4),
                               ("OLE", [(0.0, 1)], 4)):
        lines += [line.replace("{0*vdd}", "{(1-read)*vdd}") for line in buffered(name, points, size)]
    lines += ["", "* RBL driver: through the resistor in the sweep and the ramp, open in the read",
              f"VDRV DRV VSS dc {{vdd}} pwl(0 {{vdd}} 1n {{vdd}} {1 + RAMP_NS:g}n {RAMP_LOW})",
              f"RDRV DRV RBL {{{DRIVE_OHMS}*(1-read) + 1e12*read}}", ""]
    lines += ["* column: the unaccessed cells hold 1, the largest RBL load; row 127 holds 1 and is read",
              "VCOL RBL COL 0"]
    for row in range(ROWS):
        wordline_net = "RWLACC" if row == ROW else "VSS"
        lines.append(f"Xc{row} VSS {wordline_net} WBL WBLB COL VDDA VSS bitcell")
        lines.append(f".ic v(xc{row}.q)={{vdda}} v(xc{row}.qb)=0")
        lines.append(f".nodeset v(xc{row}.q)={{vdda}} v(xc{row}.qb)=0")
    lines += ["* the drawn cells carry their own wiring and coupling at the nominal style, and take the",
              "* corner's change here (spice/wiring.txt)",
              f"CWIRE COL VSS {array_netlist.wiring('RBL', drawn=ROWS)}", ""]
    if sense:
        lines += sense_lines()
    return lines


def sense_lines():
    return ["* sense, on its own ammeter", "VSNS RBL SNS 0",
            "Xsense SNS PCHB OLE VSS DOUT VDD VDD VSS rsense", *dout_load("DOUT", 0), ""]


def sweep_command(volts):
    points = int(round((volts - RAMP_LOW) / SWEEP_STEP))
    return f"dc vdrv {volts:.4f} {volts - points * SWEEP_STEP:.4f} {-SWEEP_STEP}"


def sweeps(saved, lets, written, table):
    """The same DC sweep of RBL at both ends of the range, one table each."""
    control = [".control"]
    for index, (end, volts) in enumerate(SUPPLY_ENDS):
        if index:
            control += next_end(volts)
        control += [f"save {saved}", sweep_command(volts), *lets, f"wrdata {table}_{end}.txt {written}",
                    f"let swept_{end} = length(v(rbl))", f'echo "swept_{end} = $&swept_{end}"']
    return control + [".endc", ".end"]


def column_sweep_deck(corner):
    """The column's current against the RBL voltage, read on.

    The 127 unaccessed cells are alike in DC, so one of them on its own ammeter stands for all
    of them: a DC sweep of the whole column takes about a second a point.
    """
    lines = ["* orolinestore model: the column's read current against RBL", ""]
    lines += corner.includes() + supply_lines(SUPPLY_ENDS[0][1])
    lines += ["", "VVDD VDD VSS {vdd}", "VVDDA VDDA VSS {vdda}", "VBUF VBUF VSS {vdd}", "VGND VSS 0 0",
              "VWBL WBL VSS {vdd}", "VWBLB WBLB VSS {vdd}", "", "* RWL high through its buffer",
              "VRWLACC RWLACC_SRC VSS {vdd}", "XBRWLACC RWLACC_SRC VSS VSS VBUF VBUF RWLACC sky130_fd_sc_hd__buf_4",
              "", f"VDRV DRV VSS {{vdd}}", f"RDRV DRV RBL {DRIVE_OHMS}", "",
              f"* row {ROW}, read, and one of the other rows, both holding 1",
              "VREAD RBL READ 0", f"Xc{ROW} VSS RWLACC WBL WBLB READ VDDA VSS bitcell",
              f".nodeset v(xc{ROW}.q)={{vdda}} v(xc{ROW}.qb)=0",
              "VOTHER RBL OTHER 0", "Xc0 VSS VSS WBL WBLB OTHER VDDA VSS bitcell",
              ".nodeset v(xc0.q)={vdda} v(xc0.qb)=0", ""]
    return lines + sweeps(f"v(rbl) i(vread) i(vother) v(xc{ROW}.q) v(xc0.q)",
                          [f"let column = i(vread) + {ROWS - 1}*i(vother)"],
                          f"v(rbl) column v(xc{ROW}.q) v(xc0.q)", "column_sweep")


def sense_sweep_deck(corner):
    """The sense's current into RBL and its inverter's output against the RBL voltage."""
    lines = ["* orolinestore model: keeper current and sense trip against RBL", ""]
    lines += corner.includes() + supply_lines(SUPPLY_ENDS[0][1])
    lines += ["", "VVDD VDD VSS {vdd}", "VBUF VBUF VSS {vdd}", "VGND VSS 0 0", "",
              "* controls: precharge off, latch open"]
    for name, size in (("PCHB", 8), ("OLE", 4)):
        lines += [f"V{name} {name}_SRC VSS {{vdd}}",
                  f"XB{name} {name}_SRC VSS VSS VBUF VBUF {name} sky130_fd_sc_hd__buf_{size}"]
    lines += ["", f"VDRV DRV VSS {{vdd}}", f"RDRV DRV RBL {DRIVE_OHMS}", ""] + sense_lines()
    saved = "v(rbl) i(vsns) v(xsense.so) v(dout)"
    return lines + sweeps(saved, [], saved, "sense_sweep")


def column_read_deck(corner):
    """The charge ramp and the read, on the column with its sense, at both ends of the range."""
    stop = WORDLINE_UP + READ_WINDOW
    lines = ["* orolinestore model: RBL charge and a read on the column", ""] + column_lines(corner, sense=True)
    control = [".control"]
    for index, (end, volts) in enumerate(SUPPLY_ENDS):
        if index:
            control += ["alterparam read=0", *next_end(volts)]
        control += ["save v(rbl) v(drv)", f"tran {STEP}n {1 + RAMP_NS + 0.5:g}n 0 {STEP}n", f"wrdata ramp_{end}.txt v(rbl) v(drv)",
                    "alterparam read=1", "reset", "save v(rbl) v(rwlacc) v(dout)",
                    f"tran {STEP}n {stop:g}n 0 {STEP}n", f"let vhalf = {volts / 2}",
                    f"wrdata read_{end}.txt v(rbl) v(rwlacc) v(dout)",
                    f"meas tran wordline_{end} when v(rwlacc)=vhalf rise=1 from={WORDLINE_UP - 0.5:g}n",
                    f"meas tran arrival_{end} when v(dout)=vhalf rise=1 from={WORDLINE_UP:g}n",
                    f"let wordline_s_{end} = wordline_{end}", f"let arrival_s_{end} = arrival_{end}",
                    f'echo "wordline_s_{end} = $&wordline_s_{end}"', f'echo "arrival_s_{end} = $&arrival_s_{end}"']
    return lines + control + [".endc", ".end"]


def crossing(times, values, level, falling, after=None):
    """First time values cross level in the given direction, at or after after."""
    for index in range(1, len(times)):
        if after is not None and times[index] < after:
            continue
        before, now = values[index - 1] - level, values[index] - level
        if (falling and before > 0 >= now) or (not falling and before < 0 <= now):
            share = before / (before - now)
            return times[index - 1] + share * (times[index] - times[index - 1])
    return None


def column_figures(folders, values, end, volts):
    """Trip point, charge and the currents over the swing, weighted by the time spent there.

    A read spends dQ / I(V) at each step of charge, so over the swing from the precharge
    level to the trip point the discharge takes T = integral of dQ / (I_READ - I_KEEP).
    C_RBL is the charge over the swing divided by the swing, and I_READ and I_KEEP are their
    averages over T, so C_RBL (VDD - V_M) / (I_READ - I_KEEP) is T exactly.
    """
    sweep = read_table(folders["column_sweep"] / f"column_sweep_{end}.txt")
    if min(sweep["v(xc127.q)"]) < 0.8 * volts or min(sweep["v(xc0.q)"]) < 0.8 * volts:
        raise Failed(f"column at {volts:g} V: a stored 1 was lost in the current sweep")
    column_rbl, column_current = sweep["v(rbl)"], sweep["column"]
    sweep = read_table(folders["sense_sweep"] / f"sense_sweep_{end}.txt")
    sense_rbl, sense_current = sweep["v(rbl)"], [-value for value in sweep["i(vsns)"]]
    trip_input = [out - into for out, into in zip(sweep["v(xsense.so)"], sense_rbl)]
    trip = crossing(sense_rbl[::-1], trip_input[::-1], 0.0, falling=True)
    if trip is None:
        raise Failed(f"column at {volts:g} V: the sense inverter did not trip in the sweep")
    folder = folders["column_read"]

    def read_at(voltage):
        return interpolate(column_rbl, column_current, voltage)

    def keep_at(voltage):
        return interpolate(sense_rbl, sense_current, voltage)

    def net(voltage):
        return read_at(voltage) - keep_at(voltage)

    ramp = read_table(folder / f"ramp_{end}.txt")
    times, node, driver = ramp["time"], ramp["v(rbl)"], ramp["v(drv)"]
    top = node[0]
    charge = spent = read_weighted = keep_weighted = 0.0
    for index in range(1, len(times)):
        if node[index - 1] <= trip:
            break
        low = max(node[index], trip)
        share = (node[index - 1] - low) / (node[index - 1] - node[index]) if node[index - 1] != node[index] else 0.0
        step = (times[index] - times[index - 1]) * share
        middle = (node[index - 1] + low) / 2
        drawn = ((driver[index - 1] + driver[index]) / 2 - (node[index - 1] + node[index]) / 2) / DRIVE_OHMS
        current = net(middle)
        if current <= 0:
            raise Failed(f"column at {volts:g} V: the keeper holds RBL at {middle:.3f} V against the read")
        dq = -(drawn - current) * step
        charge += dq
        spent += dq / current
        read_weighted += read_at(middle) * dq / current
        keep_weighted += keep_at(middle) * dq / current
    if spent <= 0 or node[-1] > trip:
        raise Failed(f"column at {volts:g} V: the charge ramp did not reach the trip point")

    wordline, arrival = values[f"wordline_s_{end}"], values[f"arrival_s_{end}"]
    trace = read_table(folder / f"read_{end}.txt")
    reached = crossing(trace["time"], trace["v(rbl)"], trip, falling=True, after=wordline)
    if reached is None or not wordline < reached < arrival:
        raise Failed(f"column at {volts:g} V: the read did not pass the trip point before DOUT rose")
    return {
        "v_m_v": trip,
        "c_rbl_ff": charge / (top - trip) * 1e15,
        "i_read_ua": read_weighted / spent * 1e6,
        "i_keep_ua": keep_weighted / spent * 1e6,
        "t_so_dout_ns": (arrival - reached) * 1e9,
        "swing_top_v": top,
        "column_discharge_ns": (reached - wordline) * 1e9,
        "formula_discharge_ns": spent * 1e9,
    }


# periphery: wake to READY, CLK to RWL, output hold

def pwl_vector(points, volts):
    """The wave that stimulus.Pattern.source writes for points, as an alter vector at this rail."""
    values, level = [0.0, points[0][1] * volts], points[0][1]
    for time, value in sorted(points[1:], key=lambda point: point[0]):
        if value != level:
            values += [time * 1e-9, level * volts, (time + stimulus.EDGE) * 1e-9, value * volts]
            level = value
    return "[ " + " ".join(f"{value:.6g}" for value in values) + " ]"


def periphery_deck(corner):
    """Header, ctrl, both decoders and the 16 column peripheries on their array loads.

    Row 127 is drawn cells holding 1, as in the macro; every other cell is the array's load
    devices and wiring, so each RBL discharges fast. The deck wakes from sleep, reads row 127
    at tWK and row 126 after it: SLEEP to READY, CLK to RWL 127 in the first read, and DOUT
    leaving its 1 in the second. The write port's pins and the data pins stay low.

    The run at the high end alters the supplies and the pin waves in place, because rebuilding
    the circuit with alterparam would expand its 23,000 equations again (10 to 15 CPU seconds).
    The cells' .ic stays at the low rail, and they charge to the high one long before the first
    read: at tt the high end's figures matched a deck built at 1.98 V within 1 ps.
    """
    pattern = stimulus.Pattern(high=HIGH_MIN, low=LOW_MIN, start=WAKE_START + WAKE_TIME)
    pattern.changes["SLEEP"] = [(0.0, 1)]
    pattern.set("SLEEP", 0, WAKE_START)
    pattern.launch = WAKE_START
    read_one = pattern.cycle(read=ROW)
    read_again = pattern.cycle(read=ZERO_ROW)
    stop = read_again + 1.5
    switching = ["CLK", "REN", "SLEEP", *(f"RA{bit}" for bit in range(BITS))]
    waves = dict(pattern.changes, CLK=pattern.clock())

    def nets(name, count):
        return " ".join(f"{name}{index}" for index in range(count))

    access, read_port = array_netlist.ACCESS, array_netlist.READ
    wiring, coupling = array_netlist.wiring, array_netlist.coupling
    lines = ["* orolinestore model: wake, CLK to RWL and output hold on the periphery", ""]
    lines += corner.includes() + supply_lines(SUPPLY_ENDS[0][1])
    # bypass, as in the full-macro decks: 15% less CPU time, the output hold within 0.1 ps and
    # READY within 6 ps at ff_hot and -20 C
    lines += ["", ".options klu noopiter bypass=1", "",
              "VSUP VSUP VSS {vdd}", "RSUP VSUP VDD 1", "VSUPA VSUPA VSS {vdda}", "RSUPA VSUPA VDDA 1",
              "VBUF VBUF VSS {vdd}", "VGND VSS 0 0", "", "* pins, through kit buffers on the bench supply"]
    for pin in switching:
        lines += pattern.source(pin, waves[pin])
        lines.append(f"XB{pin} {pin}_SRC VSS VSS VBUF VBUF {pin} sky130_fd_sc_hd__buf_2")
    lines.append("* WEN, WA and DIN held low")
    lines += ["", "* blocks", "Xheader SLEEP READY CLAMP VDD VDDP VSS header"]
    ctrl_pins = ["CLK", "VSS", "REN", *(["VSS"] * BITS), *(f"RA{bit}" for bit in range(BITS)), *(["VSS"] * COLUMNS)]
    lines += stimulus.wrap(["Xctrl", *ctrl_pins, "CLAMP", nets("WAL", BITS), nets("WALB", BITS), nets("RAL", BITS),
                            nets("RALB", BITS), nets("DL", COLUMNS), nets("DLB", COLUMNS),
                            "ENW ENR WE PCHB OLE VDDP VSS ctrl"])
    lines += stimulus.wrap(f"Xwdec {nets('WAL', BITS)} {nets('WALB', BITS)} ENW CLAMP {nets('WWL', ROWS)} VDDP VSS rowdec".split())
    lines += stimulus.wrap(f"Xrdec {nets('RAL', BITS)} {nets('RALB', BITS)} ENR CLAMP {nets('RWL', ROWS)} VDDP VSS rowdec".split())
    for column in range(COLUMNS):
        lines.append(f"Xwdrv{column} WBL{column} WBLB{column} DL{column} DLB{column} WE PCHB VDDP VSS wdrv")
        lines.append(f"Xrsense{column} RBL{column} PCHB OLE CLAMP DOUT{column} VDDP VDD VSS rsense")
    lines += ["", f"* row {ROW}: drawn cells holding 1"]
    for column in range(COLUMNS):
        lines.append(f"Xr{ROW}c{column} WWL{ROW} RWL{ROW} WBL{column} WBLB{column} RBL{column} VDDA VSS bitcell")
        lines.append(f".ic v(xr{ROW}c{column}.q)={{vdda}} v(xr{ROW}c{column}.qb)=0")
    lines += ["", "* the other rows as the array's load devices, and the wiring at the corner as in the array"]
    for row in range(ROWS):
        if row != ROW:
            lines.append(f"XLW{row} VSS WWL{row} VSS VSS sky130_fd_pr__nfet_01v8 {access} m={2 * COLUMNS}")
            lines.append(f"XLR{row} VSS RWL{row} VSS VSS sky130_fd_pr__nfet_01v8 {read_port} m={COLUMNS}")
    for row in range(ROWS):
        loads, drawn = (0, COLUMNS) if row == ROW else (COLUMNS, 0)
        for line in ("WWL", "RWL"):
            lines.append(f"C{line}{row} {line}{row} VSS {wiring(line, loads, drawn, coupled=(line,))}")
    for column in range(COLUMNS):
        for line, device in (("WBL", access), ("WBLB", access), ("RBL", read_port)):
            lines.append(f"XL{line}{column} {line}{column} VSS VSS VSS sky130_fd_pr__nfet_01v8 {device} m={ROWS - 1}")
        lines.append(f"CWBL{column} WBL{column} VSS {wiring('WBL', ROWS - 1, 1)}")
        lines.append(f"CWBLB{column} WBLB{column} VSS {wiring('WBLB', ROWS - 1, 1, coupled=('WBLB',))}")
        lines.append(f"CRBL{column} RBL{column} VSS {wiring('RBL', ROWS - 1, 1, coupled=('RWL', 'WWL', 'WBLB'))}")
        lines.append(f"CCB{column} RBL{column} WBLB{column} {coupling('WBLB', ROWS - 1)}")
        for row in range(ROWS):
            if row != ROW:
                lines.append(f"CCR{row}c{column} RBL{column} RWL{row} {coupling('RWL')}")
                lines.append(f"CCW{row}c{column} RBL{column} WWL{row} {coupling('WWL')}")
    lines += ["", "* each DOUT drives 20 fF and the D pin of a flip-flop"]
    for column in range(COLUMNS):
        lines += dout_load(f"DOUT{column}", column)

    douts = " ".join(f"v(dout{column})" for column in range(COLUMNS))
    control = [".control", f"save v(clk) v(sleep) v(ready) {douts} v(rwl{ROW}) v(vddp) v(vdd)"]
    for index, (end, volts) in enumerate(SUPPLY_ENDS):
        if index:
            control += [f"alter {source} dc={volts:g}" for source in ("vsup", "vsupa", "vbuf")]
            control += [f"alter @v{pin.lower()}[pwl] = {pwl_vector(waves[pin], volts)}" for pin in switching]
        control += [f"tran 0.1n {stop:.3f}n 0 0.1n", f"let vhalf = {volts / 2:g}", f"let vhold = {volts * HOLD_LEVEL:g}",
                    f"meas tran asleep_{end} when v(sleep)=vhalf fall=1",
                    f"meas tran ready_{end} when v(ready)=vhalf rise=1",
                    f"meas tran clock_{end} when v(clk)=vhalf rise=1 from={read_one - 1:.3f}n",
                    f"meas tran wordline_{end} when v(rwl{ROW})=vhalf rise=1 from={read_one - 1:.3f}n",
                    f"meas tran again_{end} when v(clk)=vhalf rise=1 from={read_again - 1:.3f}n",
                    f"meas tran latest_{end} find v(dout{COLUMN}) at={read_again:.3f}n",
                    f"meas tran rail_{end} find v(vdd) at={WAKE_START:.3f}n",
                    f"meas tran clock_top_{end} find v(clk) at={read_one + HIGH_MIN / 2:.3f}n"]
        for column in range(COLUMNS):
            control.append(f"meas tran left{column}_{end} when v(dout{column})=vhold fall=1 from={read_again - 1:.3f}n")
        control.append(f"let earliest = left0_{end}")
        for column in range(1, COLUMNS):
            control += [f"if left{column}_{end} < earliest", f"  let earliest = left{column}_{end}", "end"]
        figures = {"t_ready": f"(ready_{end} - asleep_{end})*1e9", "t_ck_wl": f"(wordline_{end} - clock_{end})*1e9",
                   "t_oh": f"(earliest - again_{end})*1e9"}
        control += [f"let {name}_{end}_ns = {value}" for name, value in figures.items()]
        control += [f"let dout_before_{end}_v = latest_{end}", f"let rail_{end}_v = rail_{end}",
                    f"let clock_top_{end}_v = clock_top_{end}"]
        control += [f'echo "{name} = $&{name}"' for name in
                    (*(f"{name}_{end}_ns" for name in figures), f"dout_before_{end}_v", f"rail_{end}_v", f"clock_top_{end}_v")]
    control += [".endc", ".end"]
    return lines + [""] + control


# sleep: the column's array current and the periphery's

def sleep_deck(corner):
    """Header, the 16 column peripheries and column 14's 128 drawn cells, asleep from the start.

    The cells hold column 14's bits of the sleep bench's pattern (rows alternating 0x5555 and
    0xAAAA). The ctrl and decoder outputs sit on VDDP, which is discharged in sleep, so they
    are tied to VSS here, as are the wordlines that the decoders' clamps hold.
    """
    lines = ["* orolinestore model: sleep current of one column and of the periphery", ""]
    lines += corner.includes()
    lines += ["", ".options klu noopiter", "",
              "VSUP VSUP VSS {vdd}", "RSUP VSUP VDD 1", "VSUPA VSUPA VSS {vdda}", "RSUPA VSUPA VDDA 1",
              "VBUF VBUF VSS {vdd}", "VGND VSS 0 0", "", "* SLEEP high from the start"]
    lines += buffered("SLEEP", [(0.0, 1)], 2)
    lines[-2] = lines[-2].replace("VSLEEP SLEEP_SRC VSS", "VSLEEP SLEEP_SRC VSS dc {vdd}", 1)
    lines += ["", "* blocks", "Xheader SLEEP READY CLAMP VDD VDDP VSS header", "CREADY READY VSS 50f"]
    for column in range(COLUMNS):
        lines.append(f"Xwdrv{column} WBL{column} WBLB{column} VSS VSS VSS VSS VDDP VSS wdrv")
        lines.append(f"Xrsense{column} RBL{column} VSS VSS CLAMP DOUT{column} VDDP VDD VSS rsense")
        lines += dout_load(f"DOUT{column}", column)
    lines += ["", f"* column {COLUMN}"]
    for row in range(ROWS):
        bit = (stimulus.CHECKERBOARD if row % 2 else stimulus.CHECKERBOARD ^ 0xFFFF) >> COLUMN & 1
        lines.append(f"Xc{row} VSS VSS WBL{COLUMN} WBLB{COLUMN} RBL{COLUMN} VDDA VSS bitcell")
        lines.append(f".ic v(xc{row}.q)={{{bit}*vdda}} v(xc{row}.qb)={{{1 - bit}*vdda}}")
    window = f"from={SLEEP_STOP - SLEEP_WINDOW:.1f}n to={SLEEP_STOP:.1f}n"
    control = [".control", "save i(vsup) i(vsupa) v(vddp)", f"tran 0.5n {SLEEP_STOP:.1f}n 0 5n",
               f"meas tran periphery avg i(vsup) {window}", f"meas tran array avg i(vsupa) {window}",
               f"meas tran vddp avg v(vddp) {window}",
               "let i_column_ua = -array*1e6", "let i_periphery_ua = -periphery*1e6", "let vddp_sleep_v = vddp"]
    control += [f'echo "{name} = $&{name}"' for name in ("i_column_ua", "i_periphery_ua", "vddp_sleep_v")]
    return lines + ["", *control, ".endc", ".end"]


# retention: the lowest VDDA at which a cell keeps either state

def retention_deck(corner):
    """Two drawn cells, one holding 1 and one 0, wordlines off and bitlines at VSS as in sleep.

    VDDA is swept down in DC from the corner's rail. Each step starts from the last, so a cell
    stays on its branch until that branch ends.
    """
    lines = ["* orolinestore model: retention voltage of the drawn cell", ""]
    lines += corner.includes()
    lines += ["", "VVDDA VDDA VSS {vdda}", "VGND VSS 0 0", "",
              "Xone VSS VSS VSS VSS VSS VDDA VSS bitcell", ".nodeset v(xone.q)={vdda} v(xone.qb)=0",
              "Xzero VSS VSS VSS VSS VSS VDDA VSS bitcell", ".nodeset v(xzero.q)=0 v(xzero.qb)={vdda}", ""]
    points = int(round(corner.vdda / RETENTION_STEP)) - 1
    low = corner.vdda - points * RETENTION_STEP
    control = [".control", "save v(vdda) v(xone.q) v(xone.qb) v(xzero.q) v(xzero.qb)",
               f"dc vvdda {corner.vdda:.4f} {low:.4f} {-RETENTION_STEP}",
               "wrdata retention.txt v(xone.q) v(xone.qb) v(xzero.q) v(xzero.qb)",
               "let swept = length(v(vdda))", 'echo "swept = $&swept"', ".endc", ".end"]
    return lines + control


def retention_figures(corner, folder):
    table = read_table(folder / "retention.txt")
    supply = table["v-sweep"] if "v-sweep" in table else table[next(iter(table))]
    lowest = None
    for index, rail in enumerate(supply):
        one = table["v(xone.q)"][index] - table["v(xone.qb)"][index]
        zero = table["v(xzero.qb)"][index] - table["v(xzero.q)"][index]
        if min(one, zero) < RETENTION_HELD * rail:
            break
        lowest = rail
    if lowest is None:
        raise Failed("retention: a cell lost its state at the corner's own rail")
    return lowest


def periphery_figures(corner, figures, cpu):
    """The periphery run's figures at both ends, into figures[end]."""
    expected = [f"{name}_{end}_{unit}" for end, _ in SUPPLY_ENDS
                for name, unit in (("t_ready", "ns"), ("t_ck_wl", "ns"), ("t_oh", "ns"), ("dout_before", "v"),
                                   ("rail", "v"), ("clock_top", "v"))]
    values, _ = run_deck(corner, "periphery", periphery_deck(corner), expected, cpu)
    for end, volts in SUPPLY_ENDS:
        # VDD at the macro and CLK high, each within 1% of the end's rail
        for name in ("rail", "clock_top"):
            if abs(values[f"{name}_{end}_v"] - volts) > 0.01 * volts:
                raise Failed(f"periphery: the run meant for {volts:g} V gave {name} {values[f'{name}_{end}_v']:g} V")
        if values[f"dout_before_{end}_v"] < HOLD_LEVEL * volts:
            raise Failed(f"periphery at {volts:g} V: the read of row 127 left DOUT low, so the output hold was not measured")
        for name in ("t_ready", "t_ck_wl", "t_oh"):
            figures[end][f"{name}_ns"] = values[f"{name}_{end}_ns"]


def parameters(corner, cpu):
    """Every block run at this corner; returns the figures, those at the supply ends under their end."""
    figures = {end: {} for end, _ in SUPPLY_ENDS}

    folders = {}
    expected = [f"swept_{end}" for end, _ in SUPPLY_ENDS]
    for name, deck in (("column_sweep", column_sweep_deck), ("sense_sweep", sense_sweep_deck)):
        _, folders[name] = run_deck(corner, name, deck(corner), expected, cpu)
    expected = [f"{name}_s_{end}" for end, _ in SUPPLY_ENDS for name in ("wordline", "arrival")]
    values, folders["column_read"] = run_deck(corner, "column_read", column_read_deck(corner), expected, cpu)
    for end, volts in SUPPLY_ENDS:
        figures[end].update(column_figures(folders, values, end, volts))

    periphery_figures(corner, figures, cpu)

    values, _ = run_deck(corner, "sleep", sleep_deck(corner), ["i_column_ua", "i_periphery_ua", "vddp_sleep_v"], cpu)
    figures.update(values)

    values, folder = run_deck(corner, "retention", retention_deck(corner), ["swept"], cpu)
    figures["v_ret_v"] = retention_figures(corner, folder)
    figures["vdd_sleep_v"] = corner.vdd
    return figures


# (name, unit, about) of each figure taken at both ends, as NAME_LOW_UNIT and NAME_HIGH_UNIT
SUPPLY_PARAMETERS = [
    ("T_CK_WL", "NS", "CLK pin at 50% to the accessed RWL at 50% (ctrl and read rowdec)"),
    ("C_RBL", "FF", "RBL charge over the swing VDD to V_M, divided by the swing"),
    ("V_M", "V", "sense inverter trip point"),
    ("I_READ", "UA", "accessed cell's read current, effective over the swing"),
    ("I_KEEP", "UA", "keeper current, effective over the swing"),
    ("T_SO_DOUT", "NS", "RBL at V_M to DOUT at 50%, 20 fF and a flip-flop D pin"),
    ("T_OH", "NS", "CLK at 50% to DOUT leaving its old value (output hold)"),
    ("T_READY", "NS", "SLEEP falling to READY at 50%"),
]
SLEEP_PARAMETERS = [
    ("VDD_SLEEP_V", "supply of the sleep and retention runs, the corner's"),
    ("I_COLUMN_UA", "one column's array current in sleep"),
    ("I_PERIPHERY_UA", "periphery current in sleep (header off, always-on logic, clamps)"),
    ("V_RET_V", "lowest VDDA at which a cell keeps both states"),
]
DIAGNOSTICS = ["swing_top_v", "column_discharge_ns", "formula_discharge_ns"]


def figure_name(name, unit, end):
    """T_CK_WL, NS, low: the file's T_CK_WL_LOW_NS and the printed t_ck_wl_low_ns."""
    return f"{name}_{end.upper()}_{unit}"


def write_parameters(corner, figures, path):
    """Writes the parameter file; returns its values as the model reads them, by name."""
    rows = [(f"VDD_{end.upper()}_V", volts, f"{end} end of the supply range: VDD and VDDA of its block runs")
            for end, volts in SUPPLY_ENDS]
    for name, unit, about in SUPPLY_PARAMETERS:
        rows += [(figure_name(name, unit, end), figures[end][f"{name}_{unit}".lower()], f"{about}, at VDD_{end.upper()}_V")
                 for end, _ in SUPPLY_ENDS]
    rows += [(name, figures[name.lower()], about) for name, about in SLEEP_PARAMETERS]
    lines = [f"// Generated by benches/model.py from block runs at {corner.name} (make model); do not edit."]
    written = {}
    for name, value, about in rows:
        text = f"{value:.4g}" if abs(value) >= 1e-3 else f"{value:.3e}"
        if "." not in text and "e" not in text:
            text += ".0"
        written[name] = float(text)
        lines.append(f"{f'localparam real {name} = {text};':<44} // {about}")
    path.write_text("\n".join(lines) + "\n")
    return written


def between(values, name, unit, supply):
    """The model's interpolation: a figure on the line through its values at the two ends."""
    (low_end, low), (high_end, high) = SUPPLY_ENDS
    at_low, at_high = values[figure_name(name, unit, low_end)], values[figure_name(name, unit, high_end)]
    return at_low + (at_high - at_low) * (supply - low) / (high - low)


def formula_tacc(values, vdd, vdda):
    """tACC from the parameter file's values at these rails, as the model computes it."""
    def term(name, unit, supply):
        return between(values, name, unit, supply)
    net_ua = term("I_READ", "UA", vdda) - term("I_KEEP", "UA", vdd)
    return (term("T_CK_WL", "NS", vdd) + term("C_RBL", "FF", vdda) * (vdd - term("V_M", "V", vdd)) / net_ua
            + term("T_SO_DOUT", "NS", vdd))


def expectations(values):
    """The figures that the model's testbench must reproduce at both ends and in the middle."""
    (low_end, low), (high_end, high) = SUPPLY_ENDS
    middle = (low + high) / 2
    return {"tacc_low": formula_tacc(values, low, low), "tacc_middle": formula_tacc(values, middle, middle),
            "tacc_high": formula_tacc(values, high, high), "middle": middle,
            "toh_low": values[figure_name("T_OH", "NS", low_end)], "toh_high": values[figure_name("T_OH", "NS", high_end)]}


def run_model(corner, values):
    """The model in Icarus at the corner's rails; returns its access time and rule failures.

    Icarus looks for an include in its working folder before the -I folders, so it runs in the
    run folder, whose parameter file is the one just written, and its list of includes is checked.
    """
    image = corner.folder / "model.vvp"
    log = corner.folder / "model.log"
    compile_log = corner.folder / "model_compile.log"
    included = corner.folder / "model_includes.txt"
    sources = [str(ROOT / "rtl" / "orolinestore.sv"), str(ROOT / "benches" / "model_tb.sv")]
    for source in sources:
        if not Path(source).exists():
            raise Failed(f"model: {source} is missing")
    included.unlink(missing_ok=True)
    result = subprocess.run(["iverilog", "-g2012", "-I", str(corner.folder), f"-Minclude={included}", "-o", str(image),
                             *sources], cwd=corner.folder, stdout=compile_log.open("w"), stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise Failed(f"model: iverilog exit status {result.returncode}, see {compile_log}")
    wanted = (corner.folder / "orolinestore_params.svh").resolve()
    found = {(corner.folder / line).resolve() for line in included.read_text().split()} if included.exists() else set()
    if found != {wanted}:
        raise Failed(f"model: Icarus included {', '.join(map(str, found)) or 'nothing'} in place of {wanted}")
    plusargs = [f"+vdd={corner.vdd}", f"+vdda={corner.vdda}"]
    plusargs += [f"+{name}={value:.6f}" for name, value in expectations(values).items()]
    result = subprocess.run(["vvp", "-n", str(image), *plusargs], cwd=corner.folder,
                            stdout=log.open("w"), stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise Failed(f"model: vvp exit status {result.returncode}, see {log}")
    found = {}
    for key in ("tacc_ns", "rule_failures"):
        match = re.search(rf"^model\.{key} = (\S+)", text, re.MULTILINE)
        if not match:
            raise Failed(f"model: no model.{key} in {log}")
        found[key] = float(match.group(1))
    return found["tacc_ns"], found["rule_failures"]


def access_deck(corner):
    """benches/access.sp at this corner: the corner's header, cells and rails in place of its own.

    The model's column figures come from cells that hold 1 behind the accessed one (the column
    read deck), so only the deck's background of ones is run: it is the like-for-like case, and
    the slower of the two at every corner of the access bench's runs (1.65 against 1.56 ns at
    ff_hot, 4.86 against 4.51 ns at ss_cold).
    """
    lines, control = [], False
    for line in (ROOT / "benches" / "access.sp").read_text().splitlines():
        if line == ".param background=0":
            lines.append(".param background=1")
            continue
        # the control block's first case (the background of zeros) up to the reset before the second
        if line == ".control":
            control = True
            lines.append(line)
            continue
        if control:
            if line == "reset":
                control = False
            continue
        if line.startswith(".include ../spice/"):
            block = line.split("/")[-1].removesuffix(".spice")
            if block in ("array", "orolinestore"):
                lines.append(f".include {ROOT / 'spice' / (block + '.spice')}")
            elif block == "bitcell":
                lines += [f".include {corner.header}", f".include {corner.netlist}"]
            continue
        if line.startswith(".include $PDK_ROOT"):
            lines.append(f".include {corner.kit_cells}")
            continue
        if re.match(r"\.param vdd=", line):
            continue
        if line.startswith('echo "tacc_ns'):
            lines.append('echo "rail_v = $&vrail"')
        lines.append(line)
    if sum(line.startswith(".include") for line in lines) != 5:
        raise Failed("access: the deck's includes are not the ones expected")
    if control or ".param background=1" not in lines or any(line.startswith("alterparam background") for line in lines):
        raise Failed("access: the deck's two backgrounds are not the ones expected")
    return lines


def output_hold(figures):
    return min(figures[end]["t_oh_ns"] for end, _ in SUPPLY_ENDS)


def read_parameters(path):
    """A parameter file's values by name, as write_parameters returns them."""
    if not path.exists():
        raise Failed(f"model: {path} is missing; make model-built writes it")
    values = {}
    for line in path.read_text().splitlines():
        match = re.match(r"localparam real (\w+) = (\S+);", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    names = [f"VDD_{end.upper()}_V" for end, _ in SUPPLY_ENDS]
    names += [figure_name(name, unit, end) for name, unit, _ in SUPPLY_PARAMETERS for end, _ in SUPPLY_ENDS]
    names += [name for name, _ in SLEEP_PARAMETERS]
    missing = [name for name in names if name not in values]
    if missing:
        raise Failed(f"model: {path} has no {', '.join(missing)}")
    return values


def main():
    """MODEL_STEPS: all, blocks (the parameter file alone) or hold (the periphery run's output hold alone).

    With --built, all takes the parameter file from build/model in place of the block runs.
    """
    steps = os.environ.get("MODEL_STEPS", "all")
    cpu = {}
    try:
        corner = Corner()
        if steps == "hold":
            figures = {end: {} for end, _ in SUPPLY_ENDS}
            periphery_figures(corner, figures, cpu)
            for end, _ in SUPPLY_ENDS:
                print(f"t_oh_{end}_ns = {figures[end]['t_oh_ns']:.6g}")
            print(f"t_oh_ns = {output_hold(figures):.6g}")
            print(f"periphery_cpu_s = {cpu['periphery']:.1f}")
            return 0
        if steps not in ("all", "blocks"):
            raise Failed(f"MODEL_STEPS={steps} is none of all, blocks and hold")
        if steps == "all" and "--built" in sys.argv[1:]:
            # the block runs of this corner that make model-built has just made, in CI
            # before signoff run, for the rebuilt check; running them again costs 2 CPU minutes
            built = ROOT / "build" / "model" / f"{corner.name}.svh"
            values = read_parameters(built)
            shutil.copyfile(built, corner.folder / "orolinestore_params.svh")
            for name, value in values.items():
                print(f"{name.lower()} = {value:.6g}")
            print(f"t_oh_ns = {min(values[figure_name('T_OH', 'NS', end)] for end, _ in SUPPLY_ENDS):.6g}")
        else:
            figures = parameters(corner, cpu)
            values = write_parameters(corner, figures, corner.folder / "orolinestore_params.svh")
            for name, value in values.items():
                print(f"{name.lower()} = {value:.6g}")
            for end, _ in SUPPLY_ENDS:
                for key in DIAGNOSTICS:
                    name, unit = key.rsplit("_", 1)
                    print(f"{name}_{end}_{unit} = {figures[end][key]:.6g}")
            print(f"vddp_sleep_v = {figures['vddp_sleep_v']:.6g}")
            print(f"t_oh_ns = {output_hold(figures):.6g}")
        for name, value in expectations(values).items():
            if name.startswith("tacc"):
                print(f"formula_{name}_ns = {value:.6g}")
        print(f"formula_tacc_ns = {formula_tacc(values, corner.vdd, corner.vdda):.6g}")
        for name, seconds in cpu.items():
            print(f"{name}_cpu_s = {seconds:.1f}")
        if cpu:
            print(f"blocks_cpu_s = {sum(cpu.values()):.1f}")
        if steps == "blocks":
            return 0

        tacc_model, rule_failures = run_model(corner, values)

        run_deck(corner, "access", access_deck(corner), ["tacc_ns", "rail_v", "upset_cells"], cpu)
        access_logs = (corner.folder / "access" / "access.log").read_text()
        cases = [float(value) for value in re.findall(r"^tacc_ns = (\S+)", access_logs, re.MULTILINE)]
        rails = [float(value) for value in re.findall(r"^rail_v = (\S+)", access_logs, re.MULTILINE)]
        upsets = [float(value) for value in re.findall(r"^upset_cells = (\S+)", access_logs, re.MULTILINE)]
        if len(cases) != 1 or len(rails) != 1 or len(upsets) != 1 or any(upsets):
            raise Failed("access: the deck did not give the background of ones cleanly")
        tacc_transistor = cases[0]
        print(f"tacc_ns = {tacc_model:.6g}")
        print(f"rule_failures = {rule_failures:g}")
        print(f"access_tacc_ns = {tacc_transistor:.6g}")
        print(f"access_vdd = {min(rails):.6g}")
        print(f"access_cpu_s = {cpu['access']:.1f}")
        print(f"access_error_pct = {100 * abs(tacc_model - tacc_transistor) / tacc_transistor:.4g}")
    except Failed as failure:
        print(f"model bench failed: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
