#!/usr/bin/env python3
"""Types out spice/array.spice: the critical column and row as real cells, the rest as loads."""

from pathlib import Path

ROWS, COLUMNS = 128, 16
COLUMN, ROW = 14, 127  # far end of the wordlines, far end of the bitlines
# Wiring a cell, fF, from the extracted 16 x 16 tile at tt (tile_rbl bench, extracted less
# schematic, doc/tile.rst). The drawn cells carry their own, so only the cells that stay
# as kit-device loads get these.
WIRE = {"WWL": 2.621, "RWL": 1.903, "WBL": 0.707, "WBLB": 0.758, "RBL": 0.464}
# Of the RBL's, about 0.025 fF a cell couples to switching lines. A cell extracted alone
# has none of it to the next column, so every column gets it, half to its own WBLB and
# half to the next column's WBL.
COUPLING = 0.025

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

    out += ["", "* wiring of the cells that stay as loads"]
    for row in range(ROWS):
        if row != ROW:
            for line in ("WWL", "RWL"):
                out.append(f"C{line}{row} {line}{row} VSS {WIRE[line] * (COLUMNS - 1):.1f}f")
    for column in range(COLUMNS):
        if column != COLUMN:
            for line in ("WBL", "WBLB"):
                out.append(f"C{line}{column} {line}{column} VSS {WIRE[line] * (ROWS - 1):.1f}f")
            out.append(f"CRBL{column} RBL{column} VSS {(WIRE['RBL'] - COUPLING) * (ROWS - 1):.1f}f")

    out += ["", "* RBL coupling to the write bitlines beside it"]
    share = COUPLING * ROWS / 2
    for column in range(COLUMNS):
        out.append(f"CCB{column} RBL{column} WBLB{column} {share:.2f}f")
        out.append(f"CCN{column} RBL{column} {'WBL' + str(column + 1) if column + 1 < COLUMNS else 'VSS'} {share:.2f}f")

    out += [".ends array", ""]
    Path(__file__).with_name("array.spice").write_text("\n".join(out))


if __name__ == "__main__":
    main()
