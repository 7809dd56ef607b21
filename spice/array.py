#!/usr/bin/env python3
"""Types out spice/array.spice: the critical column and row as real cells, the rest as loads."""

from pathlib import Path

ROWS, COLUMNS = 128, 16
COLUMN, ROW = 14, 127  # far end of the wordlines, far end of the bitlines
LINES = ("RBL", "WBL", "WBLB", "WWL", "RWL")
# Each line's wire load is scaled by its corner's factor (a .param of the corner, 1 at tt in
# spice/wiring.spice), the ratio of the kit's high or low extraction style to the nominal one.
FACTOR = {line: f"wire_{line.lower()}" for line in LINES}


def read_wiring(path=Path(__file__).with_name("wiring.txt")):
    """Nominal wiring a cell, fF, by line, from the tile's extraction (spice/wiring.txt, make wiring)."""
    wiring = {}
    for text in path.read_text().splitlines():
        fields = text.split()
        if fields and not text.startswith("*") and len(fields) == 6:
            wiring[fields[0]] = float(fields[1])
    missing = [line for line in (*LINES, "RBL-RWL", "RBL-WWL", "RBL-WBLB") if line not in wiring]
    if missing:
        raise ValueError(f"{path} has no wiring for {', '.join(missing)}")
    return wiring


# The drawn cells carry their own wiring, at signoff's nominal style, so the cells that stay
# as kit-device loads get WIRE and the drawn ones only the change at the corner.
_TABLE = read_wiring()
WIRE = {line: _TABLE[line] for line in LINES}
# Of RBL's wiring, the share a cell that couples to its RWL, its WWL and its own WBLB
COUPLING = {line: _TABLE[f"RBL-{line}"] for line in ("RWL", "WWL", "WBLB")}


def wiring(line, loads=0, drawn=0, coupled=()):
    """A line's capacitance to VSS as an expression of the corner's factors.

    loads and drawn count the load cells and the drawn cells that the line passes. coupled names
    the lines to which each load cell's RBL coupling is a capacitor of its own, so that share
    stays out of the capacitance to VSS.
    """
    terms = []
    if loads:
        share = sum(COUPLING[other] for other in coupled) if line == "RBL" else 0.0
        terms.append(f"{FACTOR[line]}*{(WIRE[line] - share) * loads:.3f}f")
        if line != "RBL" and coupled:
            terms.append(f"- wire_rbl*{COUPLING[line] * loads:.3f}f")
    if drawn:
        terms.append(f"+ ({FACTOR[line]}-1)*{WIRE[line] * drawn:.3f}f")
    return "{" + " ".join(terms).lstrip("+ ") + "}"


def coupling(other, cells=1):
    """RBL's coupling to one of its switching lines over cells load cells."""
    return f"{{wire_rbl*{COUPLING[other] * cells:.4f}f}}"


# bitcell devices that face a bitline, junction areas as in spice/bitcell.spice
ACCESS = "w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68"
READ = "w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73"


def nets(name, count):
    return " ".join(f"{name}{index}" for index in range(count))


def wrap(words, width=100):
    lines, line = [], ""
    for word in words.split():
        if line and len(line) + len(word) + 1 > width:
            lines.append(line)
            line = "+"
        line += " " + word if line else word
    return "\n".join(lines + [line])


def main():
    # The supplies come first: ngspice takes a node after the 99th on an instance line
    # for a parameter when its name is one (vdda is), which left the cells floating.
    ports = " ".join(["VDDA VSS", nets("WWL", ROWS), nets("RWL", ROWS), nets("WBL", COLUMNS),
                      nets("WBLB", COLUMNS), nets("RBL", COLUMNS)])
    out = ["* Written by spice/array.py; edit that script, not this file.",
           wrap(f".subckt array {ports}"), ""]

    out.append(f"* column {COLUMN}, every row")
    for row in range(ROWS):
        out.append(f"Xr{row}c{COLUMN} WWL{row} RWL{row} WBL{COLUMN} WBLB{COLUMN} RBL{COLUMN} VDDA VSS bitcell")
    out += ["", f"* row {ROW}, the other columns"]
    for column in range(COLUMNS):
        if column != COLUMN:
            out.append(f"Xr{ROW}c{column} WWL{ROW} RWL{ROW} WBL{column} WBLB{column} RBL{column} VDDA VSS bitcell")

    out += ["", f"* wordline loads of the {COLUMNS - 1} cells that are not simulated in each other row"]
    for row in range(ROWS):
        if row != ROW:
            out.append(f"XLW{row} VSS WWL{row} VSS VSS sky130_fd_pr__nfet_01v8 {ACCESS} m={2 * (COLUMNS - 1)}")
            out.append(f"XLR{row} VSS RWL{row} VSS VSS sky130_fd_pr__nfet_01v8 {READ} m={COLUMNS - 1}")

    out += ["", f"* bitline loads of the {ROWS - 1} unaccessed cells in each other column"]
    for column in range(COLUMNS):
        if column != COLUMN:
            for line, device in (("WBL", ACCESS), ("WBLB", ACCESS), ("RBL", READ)):
                out.append(f"XL{line}{column} {line}{column} VSS VSS VSS sky130_fd_pr__nfet_01v8 {device} m={ROWS - 1}")

    out += ["", "* wiring of the load cells at the corner's factors, and its change on the drawn cells,",
            "* from the tile's extraction (spice/wiring.txt)"]
    for row in range(ROWS):
        loads, drawn = (0, COLUMNS) if row == ROW else (COLUMNS - 1, 1)
        for line in ("WWL", "RWL"):
            out.append(f"C{line}{row} {line}{row} VSS {wiring(line, loads, drawn, coupled=(line,))}")
    for column in range(COLUMNS):
        loads, drawn = (0, ROWS) if column == COLUMN else (ROWS - 1, 1)
        out.append(f"CWBL{column} WBL{column} VSS {wiring('WBL', loads, drawn)}")
        out.append(f"CWBLB{column} WBLB{column} VSS {wiring('WBLB', loads, drawn, coupled=('WBLB',))}")
        out.append(f"CRBL{column} RBL{column} VSS {wiring('RBL', loads, drawn, coupled=('RWL', 'WWL', 'WBLB'))}")

    # The extracted cells carry their RBL's coupling themselves, so only the load cells get it,
    # each to its own row's wordlines and its column's WBLB.
    out += ["", "* RBL coupling of the load cells to the lines beside them"]
    for column in range(COLUMNS):
        if column == COLUMN:
            continue
        out.append(f"CCB{column} RBL{column} WBLB{column} {coupling('WBLB', ROWS - 1)}")
        for row in range(ROWS):
            if row != ROW:
                out.append(f"CCR{row}c{column} RBL{column} RWL{row} {coupling('RWL')}")
                out.append(f"CCW{row}c{column} RBL{column} WWL{row} {coupling('WWL')}")

    out += [".ends array", ""]
    Path(__file__).with_name("array.spice").write_text("\n".join(out))


if __name__ == "__main__":
    main()
