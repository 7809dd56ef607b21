#!/usr/bin/env python3
"""Types out spice/tile.spice and spice/usual_column.spice, the schematics of the drawn arrays."""

from pathlib import Path

ROWS, COLUMNS = 16, 16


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


def tile():
    ports = " ".join([nets("WWL", ROWS), nets("RWL", ROWS), nets("WBL", COLUMNS), nets("WBLB", COLUMNS),
                      nets("RBL", COLUMNS), "VDDA VSS"])
    out = ["* Written by spice/tile.py; edit that script, not this file.",
           ".include bitcell.spice", wrap(f".subckt tile {ports}")]
    for row in range(ROWS):
        for column in range(COLUMNS):
            out.append(f"Xr{row}c{column} WWL{row} RWL{row} WBL{column} WBLB{column} RBL{column} VDDA VSS bitcell")
    return out + [".ends tile", ""]


def usual_column():
    ports = " ".join([nets("WWL", ROWS), nets("RWL", ROWS), "WBL WBLB RBL VDDA VSS"])
    out = ["* Written by spice/tile.py; edit that script, not this file.",
           ".include bitcell_usual.spice", wrap(f".subckt usual_column {ports}")]
    for row in range(ROWS):
        out.append(f"Xr{row}c0 WWL{row} RWL{row} WBL WBLB RBL VDDA VSS bitcell_usual")
    return out + [".ends usual_column", ""]


def main():
    here = Path(__file__).parent
    (here / "tile.spice").write_text("\n".join(tile()))
    (here / "usual_column.spice").write_text("\n".join(usual_column()))


if __name__ == "__main__":
    main()
