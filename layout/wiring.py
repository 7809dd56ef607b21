#!/usr/bin/env python3
"""Writes spice/wiring.txt, the tile's wiring a cell at the kit's three extraction styles."""

import re
import sys
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
STYLES = ("nominal", "hrhc", "lrlc")
CELLS = 16  # a tile line spans 16 cells
ROW = COLUMN = 7  # measured lines, away from the tile's edges
LINES = {"RBL": f"RBL{COLUMN}", "WBL": f"WBL{COLUMN}", "WBLB": f"WBLB{COLUMN}",
         "WWL": f"WWL{ROW}", "RWL": f"RWL{ROW}", "Q": "Q", "QB": "QB"}
SPAN = {"Q": 1, "QB": 1}
# RBL's coupling to the lines that switch, which the array's load cells carry as capacitors
COUPLED = {"RBL-RWL": r"RWL\d+", "RBL-WWL": r"WWL\d+", "RBL-WBLB": f"WBLB{COLUMN}"}
# lines of plain metal, whose widest ratio the schematic periphery's wires take
UNSHIELDED = ("WBL", "WBLB", "WWL", "RWL")
SCALE = {"": 1e15, "a": 1e-3, "f": 1.0, "p": 1e3}


def capacitors(path):
    """(net, net, fF) for every capacitor of a Magic netlist."""
    found = []
    for line in path.read_text().splitlines():
        if not line.startswith("C"):
            continue
        _, first, second, value = line.split()[:4]
        match = re.fullmatch(r"([-+\d.eE]+)([afp]?)", value)
        if not match:
            raise ValueError(f"{path}: cannot read the capacitor {line!r}")
        found.append((first, second, float(match[1]) * SCALE[match[2]]))
    if not found:
        raise ValueError(f"{path}: no capacitors")
    return found


def wiring(path):
    """Each line's capacitance to every other net, a cell, and RBL's coupling, a cell."""
    total, coupled = Counter(), Counter()
    for first, second, farads in capacitors(path):
        if first == second:
            continue
        total[first] += farads
        total[second] += farads
        for other, mine in ((first, second), (second, first)):
            if mine == LINES["RBL"]:
                for name, pattern in COUPLED.items():
                    if re.fullmatch(pattern, other):
                        coupled[name] += farads
    missing = [net for net in LINES.values() if total[net] == 0]
    if missing:
        raise ValueError(f"{path}: no capacitance on {', '.join(missing)}")
    figures = {line: total[net] / SPAN.get(line, CELLS) for line, net in LINES.items()}
    figures.update({name: coupled[name] / CELLS for name in COUPLED})
    return figures


def table(figures):
    nominal, high, low = (figures[style] for style in STYLES)
    out = ["* Written by layout/wiring.py from the extractions of layout/wiring.tcl (make wiring); edit those, not this file.",
           "* Wiring a cell, fF: a line's capacitance to every other net in Magic's flat extraction of the",
           "* drawn 16 x 16 tile, capacitance only with coupling kept, over the cells it spans. The devices'",
           "* own capacitance stays in the models. Bitlines are column 7, wordlines row 7, Q and QB the cell",
           "* at row 7, column 7. The RBL rows below it are the parts of RBL's figure that couple to",
           "* switching lines. periphery is the widest ratio of the unshielded lines at each style.",
           "*",
           "* line       nominal     hrhc     lrlc  hrhc/nominal  lrlc/nominal"]
    for line in [*LINES, *COUPLED]:
        out.append(f"{line:<10} {nominal[line]:8.4f} {high[line]:8.4f} {low[line]:8.4f}"
                   f" {high[line] / nominal[line]:13.3f} {low[line] / nominal[line]:13.3f}")
    widest = (max(high[line] / nominal[line] for line in UNSHIELDED),
              min(low[line] / nominal[line] for line in UNSHIELDED))
    out.append(f"{'periphery':<10} {'':8} {'':8} {'':8} {widest[0]:13.3f} {widest[1]:13.3f}")
    return out


def main():
    folder = ROOT / "build" / "wiring"
    try:
        figures = {style: wiring(folder / f"tile_{style}.spice") for style in STYLES}
    except (OSError, ValueError) as error:
        sys.exit(f"layout/wiring.py: {error}")
    (ROOT / "spice" / "wiring.txt").write_text("\n".join(table(figures)) + "\n")


if __name__ == "__main__":
    main()
