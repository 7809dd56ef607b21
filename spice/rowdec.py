#!/usr/bin/env python3
"""Types out spice/rowdec.spice: the predecoded row decoder with one WL driver a row."""

from pathlib import Path

ROWS = 128
LINE = 3.6 * ROWS * 0.2  # fF, a predecode line along every row at 0.2 fF/um


def diffusion(w, end):
    # "c": contacted end, "s": half of a shared uncontacted node
    if end == "c":
        return w * 0.29, 2 * (w + 0.29)
    return w * 0.105, 0.21


def fet(name, drain, gate, source, kind, w, ends="cc", length=0.15):
    ad, pd = diffusion(w, ends[0])
    as_, ps = diffusion(w, ends[1])
    body = "VSS" if kind == "n" else "VDDP"
    return (f"X{name} {drain} {gate} {source} {body} sky130_fd_pr__{kind}fet_01v8 w={w:g} l={length:g} "
            f"ad={ad:.4g} as={as_:.4g} pd={pd:.4g} ps={ps:.4g}")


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


HELPERS = [
    "* PMOS that sit off most of the time (127 WL drivers, most line drivers) use l=0.18.",
    "* At tt 85 C they leak about a hundredth of l=0.15 for a fifth less drive.",
    "",
    "* 2-bit predecode line",
    ".subckt rowdec_pre2 A B LINE VDDP VSS",
    "* NAND2 at about a quarter of the line driver input",
    fet("MN1", "X", "A", "N1", "n", 1.5, "cs"),
    fet("MN2", "N1", "B", "VSS", "n", 1.5, "sc"),
    fet("MP1", "X", "A", "VDDP", "p", 1.2),
    fet("MP2", "X", "B", "VDDP", "p", 1.2),
    "* 32 NAND3 inputs of 2.5 fF and 92 fF of wire, about 170 fF",
    fet("MP3", "LINE", "X", "VDDP", "p", 6.0, length=0.18),
    fet("MN3", "LINE", "X", "VSS", "n", 3.0),
    ".ends rowdec_pre2",
    "",
    "* 3-bit predecode line gated by EN",
    ".subckt rowdec_pre3 EN A B C LINE VDDP VSS",
    "* EN arrives last, so it takes the device next to the output.",
    "* NAND4 sized with the driver for the fastest EN path on 26 um of EN gate",
    fet("MN1", "X", "EN", "N1", "n", 2.0, "cs"),
    fet("MN2", "N1", "A", "N2", "n", 2.0, "ss"),
    fet("MN3", "N2", "B", "N3", "n", 2.0, "ss"),
    fet("MN4", "N3", "C", "VSS", "n", 2.0, "sc"),
    fet("MP1", "X", "EN", "VDDP", "p", 1.2),
    fet("MP2", "X", "A", "VDDP", "p", 1.2),
    fet("MP3", "X", "B", "VDDP", "p", 1.2),
    fet("MP4", "X", "C", "VDDP", "p", 1.2),
    "* 16 NAND3 inputs and 92 fF of wire, about 130 fF, on the EN path",
    fet("MP5", "LINE", "X", "VDDP", "p", 8.0, length=0.18),
    fet("MN5", "LINE", "X", "VSS", "n", 4.0),
    ".ends rowdec_pre3",
    "",
    "* final NAND3, WL driver and clamp",
    ".subckt rowdec_row PA PB PC CLAMP WL VDDP VSS",
    "* PC carries EN, so it takes the device next to the output.",
    "* stack of three into about 8 fF of driver gate",
    fet("MN1", "X", "PC", "N1", "n", 1.0, "cs"),
    fet("MN2", "N1", "PB", "N2", "n", 1.0, "ss"),
    fet("MN3", "N2", "PA", "VSS", "n", 1.0, "sc"),
    "* one alone turns the driver off when EN falls",
    fet("MP1", "X", "PA", "VDDP", "p", 0.84),
    fet("MP2", "X", "PB", "VDDP", "p", 0.84),
    fet("MP3", "X", "PC", "VDDP", "p", 0.84),
    "* 32 access gates and 15 fF of write wordline",
    fet("MP4", "WL", "X", "VDDP", "p", 3.0, length=0.18),
    fet("MN4", "WL", "X", "VSS", "n", 1.0),
    "* minimum clamp, it only holds a WL whose driver is off or unpowered",
    fet("MN5", "WL", "CLAMP", "VSS", "n", 0.42),
    ".ends rowdec_row",
    "",
]


def main():
    address = [f"A{bit}" for bit in range(7)]
    complement = [f"AB{bit}" for bit in range(7)]
    ports = " ".join(address + complement + ["EN CLAMP", nets("WL", ROWS), "VDDP VSS"])

    def bit(index, value):
        return address[index] if value else complement[index]

    out = ["* Written by spice/rowdec.py; edit that script, not this file.", ""] + HELPERS
    out += [wrap(f".subckt rowdec {ports}"), ""]

    out.append("* predecode, (A1,A0) and (A3,A2)")
    for line in range(4):
        out.append(f"XPA{line} {bit(0, line & 1)} {bit(1, line & 2)} PA{line} VDDP VSS rowdec_pre2")
    for line in range(4):
        out.append(f"XPB{line} {bit(2, line & 1)} {bit(3, line & 2)} PB{line} VDDP VSS rowdec_pre2")
    out += ["", "* predecode, (A6,A5,A4) and EN"]
    for line in range(8):
        out.append(f"XPC{line} EN {bit(4, line & 1)} {bit(5, line & 2)} {bit(6, line & 4)} PC{line} VDDP VSS rowdec_pre3")

    out += ["", f"* predecode lines along {ROWS} rows, at the corner's periphery factor (spice/wiring.txt)"]
    for name, count in (("PA", 4), ("PB", 4), ("PC", 8)):
        for line in range(count):
            out.append(f"Cw_{name}{line} {name}{line} VSS {{wire_periphery*{LINE:.0f}f}}")

    out += ["", "* rows"]
    for row in range(ROWS):
        out.append(f"XR{row} PA{row & 3} PB{(row >> 2) & 3} PC{row >> 4} CLAMP WL{row} VDDP VSS rowdec_row")

    out += [".ends rowdec", ""]
    Path(__file__).with_name("rowdec.spice").write_text("\n".join(out))


if __name__ == "__main__":
    main()
