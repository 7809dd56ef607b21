#!/usr/bin/env python3
"""Types out benches/tile_rbl.sp and benches/tile_usual.sp, the line capacitances of the drawn cells."""

import importlib.util
from pathlib import Path

ROWS, COLUMNS = 16, 16
ROW = 7  # the measured wordlines, away from the tile's edges
ZERO, ONE = 7, 8  # the measured bitline columns: cells holding 0 and cells holding 1
# RBL falls from its precharge to the corner's sense trip, the rail less V_M_V of
# rtl/params/CORNER/orolinestore_params.svh (the model bench's sense run): 0.805 V at tt,
# 0.841 V at ss_cold and 0.728 V at ff_hot, given as each corner's swing in signoff/tile.toml.
SWING = 0.805  # V, at tt
FREQUENCY = "1meg"
RAMP = "pwl(0 {vdd} 1n {vdd} 11n {vdd-swing})"

# spice/array.py shares its name with a standard module, so it is loaded by path
_spec = importlib.util.spec_from_file_location("array_netlist", Path(__file__).resolve().parent.parent / "spice" / "array.py")
array_netlist = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(array_netlist)
RBL_WIRE, RBL_COUPLING = array_netlist.WIRE["RBL"], array_netlist.COUPLING


def wrap(words, width=100):
    lines, line = [], ""
    for word in words.split():
        if line and len(line) + len(word) + 1 > width:
            lines.append(line)
            line = "+"
        line += " " + word if line else word
    return "\n".join(lines + [line])


def data(column):
    return ("{vdda}", "0") if column == ONE else ("0", "{vdda}")


def header(title):
    return [f"* orolinestore tile: {title}",
            f"* Written by benches/tile_rbl.py; edit that script, not this file.",
            ""]


def measure(sources):
    """Charge into each source over the ramp, less its steady current before the ramp (leakage),
    and the swing of the first source's ramp."""
    out = [f"meas tran ramp_start find v({sources[0][1:]}) at=0.9n",
           f"meas tran ramp_end find v({sources[0][1:]}) at=11.5n",
           "let swing_v = ramp_start - ramp_end"]
    for name in sources:
        out += [f"meas tran total_{name} integ i({name}) from=0.5n to=11.5n",
                f"meas tran steady_{name} find i({name}) at=0.9n",
                f"let charge_{name} = total_{name} - steady_{name}*11e-9"]
    return out


def wiring_delta(rbl, wblb):
    """RBL's wiring at the corner's style less the nominal wiring that the extraction gives.

    signoff extracts the tile at Magic's nominal style at every corner, so the corner's RBL
    factor (wire_rbl, spice/wiring.txt) is applied here as in the array: the coupled shares
    go to the lines that the extraction couples them to, the rest to ground.
    """
    coupled = RBL_COUPLING["RWL"] + RBL_COUPLING["WWL"] + RBL_COUPLING["WBLB"]
    others = ROWS - 1
    return [f"CD{rbl} {rbl} 0 {{(wire_rbl-1)*{(RBL_WIRE - coupled) * ROWS:.4f}f}}",
            f"CD{rbl}r {rbl} RWL{ROW} {{(wire_rbl-1)*{RBL_COUPLING['RWL']:.4f}f}}",
            f"CD{rbl}w {rbl} WWL{ROW} {{(wire_rbl-1)*{RBL_COUPLING['WWL']:.4f}f}}",
            f"CD{rbl}o {rbl} LO {{(wire_rbl-1)*{(RBL_COUPLING['RWL'] + RBL_COUPLING['WWL']) * others:.4f}f}}",
            f"CD{rbl}b {rbl} {wblb} {{(wire_rbl-1)*{RBL_COUPLING['WBLB'] * ROWS:.4f}f}}"]


def tile_deck():
    own = {f"WWL{ROW}", f"RWL{ROW}", f"WBL{ZERO}", f"WBLB{ZERO}", f"RBL{ZERO}", f"RBL{ONE}"}

    def port(name, rest):
        return name if name in own else rest

    ports = ([port(f"WWL{row}", "LO") for row in range(ROWS)] + [port(f"RWL{row}", "LO") for row in range(ROWS)]
             + [port(f"{line}{column}", "HI") for line in ("WBL", "WBLB", "RBL") for column in range(COLUMNS)])
    out = header("read bitline capacitance per cell and its coupling to switching lines")
    out += [".include ../spice/tile.spice",
            "",
            f".param vdd=1.8 vdda=1.8 swing={SWING} wire_rbl=1",
            "VVDDA VDDA 0 {vdda}",
            "",
            "* known answer: 10 fF to ground and 1 fF to a switching line",
            f"VCAL CAL 0 dc {{vdd}} ac 1 {RAMP}",
            "VCALS CALS 0 dc 0 ac 0",
            "CCAL CAL 0 10f",
            "CCALS CAL CALS 1f",
            "",
            f"* column {ZERO} holds 0 and column {ONE} holds 1, the others 0. The lines measured have",
            "* sources of their own; the other wordlines are low and the other bitlines precharged.",
            f"VRBL{ZERO} RBL{ZERO} 0 dc {{vdd}} ac 1 {RAMP}",
            f"VRBL{ONE} RBL{ONE} 0 dc {{vdd}} ac 1 {RAMP}",
            f"VWBL{ZERO} WBL{ZERO} 0 dc {{vdd}} ac 0",
            f"VWBLB{ZERO} WBLB{ZERO} 0 dc {{vdd}} ac 0",
            f"VWWL{ROW} WWL{ROW} 0 dc 0 ac 0",
            f"VRWL{ROW} RWL{ROW} 0 dc 0 ac 0",
            "VHI HI 0 dc {vdd} ac 0",
            "VLO LO 0 dc 0 ac 0",
            wrap(f"X1 {' '.join(ports)} VDDA 0 tile"),
            "",
            "* the measured RBLs' wiring at the corner's style",
            *wiring_delta(f"RBL{ZERO}", f"WBLB{ZERO}"),
            *wiring_delta(f"RBL{ONE}", "HI"),
            ""]
    for row in range(ROWS):
        for column in range(COLUMNS):
            q, qb = data(column)
            out.append(f".nodeset v(x1.xr{row}c{column}.q)={q} v(x1.xr{row}c{column}.qb)={qb}")

    measured = [f"vrbl{ZERO}", f"vrbl{ONE}", "vcal"]
    switching = ["vhi", "vlo", f"vwbl{ZERO}", f"vwblb{ZERO}", f"vwwl{ROW}", f"vrwl{ROW}", "vcals"]
    out += ["", ".control",
            "save " + " ".join(f"{name}#branch" for name in measured + switching[2:6]) + f" v(rbl{ZERO})",
            "* ac1: each RBL alone",
            f"ac lin 1 {FREQUENCY} {FREQUENCY}",
            "* ac2: every switching line together, RBL held"]
    out += [f"alter @{name}[acmag] = 0" for name in measured]
    out += [f"alter @{name}[acmag] = 1" for name in switching]
    out += [f"ac lin 1 {FREQUENCY} {FREQUENCY}"]
    out += [f"alter @{name}[acmag] = 0" for name in switching]
    out.append("* ac3 to ac6: one line at a time")
    for name in switching[2:6]:
        out += [f"alter @{name}[acmag] = 1", f"ac lin 1 {FREQUENCY} {FREQUENCY}", f"alter @{name}[acmag] = 0"]
    out += ["* tran1: both RBLs discharged over the sense swing",
            "tran 50p 12n"]
    out += measure(measured)

    omega = "(2*pi*1e6)"
    out += [f"let rbl_cap0_ff_per_cell = charge_vrbl{ZERO}/swing_v*1e15/{ROWS}",
            f"let rbl_cap1_ff_per_cell = charge_vrbl{ONE}/swing_v*1e15/{ROWS}",
            "let rbl_cap_ff_per_cell = (rbl_cap0_ff_per_cell + rbl_cap1_ff_per_cell"
            " + abs(rbl_cap0_ff_per_cell - rbl_cap1_ff_per_cell))/2",
            f"let rbl_coupling0_pct = 100*imag(ac2.vrbl{ZERO}#branch)/(-imag(ac1.vrbl{ZERO}#branch))",
            f"let rbl_coupling1_pct = 100*imag(ac2.vrbl{ONE}#branch)/(-imag(ac1.vrbl{ONE}#branch))",
            "let rbl_coupling_pct = (rbl_coupling0_pct + rbl_coupling1_pct"
            " + abs(rbl_coupling0_pct - rbl_coupling1_pct))/2",
            f"let rbl_ac_cap0_ff_per_cell = -imag(ac1.vrbl{ZERO}#branch)/{omega}*1e15/{ROWS}",
            f"let rbl_ac_cap1_ff_per_cell = -imag(ac1.vrbl{ONE}#branch)/{omega}*1e15/{ROWS}",
            f"let wbl_cap_ff_per_cell = -imag(ac3.vwbl{ZERO}#branch)/{omega}*1e15/{ROWS}",
            f"let wblb_cap_ff_per_cell = -imag(ac4.vwblb{ZERO}#branch)/{omega}*1e15/{ROWS}",
            f"let wwl_cap_ff_per_cell = -imag(ac5.vwwl{ROW}#branch)/{omega}*1e15/{COLUMNS}",
            f"let rwl_cap_ff_per_cell = -imag(ac6.vrwl{ROW}#branch)/{omega}*1e15/{COLUMNS}",
            f"let calibration_ff = charge_vcal/swing_v*1e15",
            "let calibration_ac_ff = -imag(ac1.vcal#branch)/(2*pi*1e6)*1e15",
            "let calibration_pct = 100*imag(ac2.vcal#branch)/(-imag(ac1.vcal#branch))",
            f"let rbl_leak0_na = -steady_vrbl{ZERO}*1e9",
            f"let rbl_leak1_na = -steady_vrbl{ONE}*1e9"]
    for name in ("rbl_cap_ff_per_cell", "rbl_cap0_ff_per_cell", "rbl_cap1_ff_per_cell", "rbl_coupling_pct",
                 "rbl_coupling0_pct", "rbl_coupling1_pct", "rbl_ac_cap0_ff_per_cell", "rbl_ac_cap1_ff_per_cell",
                 "wbl_cap_ff_per_cell", "wblb_cap_ff_per_cell", "wwl_cap_ff_per_cell", "rwl_cap_ff_per_cell",
                 "calibration_ff", "calibration_ac_ff", "calibration_pct", "swing_v",
                 "rbl_leak0_na", "rbl_leak1_na"):
        out.append(f'echo "{name} = $&{name}"')
    return out + [".endc", ".end", ""]


def usual_deck():
    out = header("read bitline capacitance per cell of the usual-port column")
    out += [".include ../spice/usual_column.spice",
            "",
            f".param vdd=1.8 vdda=1.8 swing={SWING} wire_rbl=1",
            "VVDDA VDDA 0 {vdda}",
            "VLO LO 0 0",
            "VHI HI 0 {vdd}",
            ""]
    for value in (0, 1):
        q, qb = ("{vdda}", "0") if value else ("0", "{vdda}")
        out += [f"* column holding {value}",
                f"VRBL{value} RBL{value} 0 dc {{vdd}} {RAMP}",
                wrap(f"X{value} {' '.join(['LO'] * (2 * ROWS))} HI HI RBL{value} VDDA 0 usual_column"),
                "* the same RBL wiring change as the tile's: one footprint and one RBL track for both cells",
                f"CD{value} RBL{value} 0 {{(wire_rbl-1)*{RBL_WIRE * ROWS:.4f}f}}"]
        out += [f".nodeset v(x{value}.xr{row}c0.q)={q} v(x{value}.xr{row}c0.qb)={qb}" for row in range(ROWS)]
        out.append("")
    out += [".control",
            "save vrbl0#branch vrbl1#branch v(rbl0)",
            "tran 50p 12n",
            *measure(["vrbl0", "vrbl1"]),
            f"let usual_rbl_cap0_ff_per_cell = charge_vrbl0/swing_v*1e15/{ROWS}",
            f"let usual_rbl_cap1_ff_per_cell = charge_vrbl1/swing_v*1e15/{ROWS}",
            "let usual_rbl_cap_ff_per_cell = (usual_rbl_cap0_ff_per_cell + usual_rbl_cap1_ff_per_cell"
            " + abs(usual_rbl_cap0_ff_per_cell - usual_rbl_cap1_ff_per_cell))/2"]
    for name in ("usual_rbl_cap_ff_per_cell", "usual_rbl_cap0_ff_per_cell", "usual_rbl_cap1_ff_per_cell"):
        out.append(f'echo "{name} = $&{name}"')
    return out + [".endc", ".end", ""]


def main():
    here = Path(__file__).parent
    (here / "tile_rbl.sp").write_text("\n".join(tile_deck()))
    (here / "tile_usual.sp").write_text("\n".join(usual_deck()))


if __name__ == "__main__":
    main()
