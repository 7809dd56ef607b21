#!/usr/bin/env python3
"""Types out spice/orolinestore.spice, the macro's connections."""

from pathlib import Path

ROWS, COLUMNS, BITS = 128, 16, 7


def nets(name, count):
    return [f"{name}{index}" for index in range(count)]


def line(*groups, width=100):
    words = [word for group in groups for word in ([group] if isinstance(group, str) else group)]
    lines, text = [], ""
    for word in words:
        if text and len(text) + len(word) + 1 > width:
            lines.append(text)
            text = "+"
        text += " " + word if text else word
    return "\n".join(lines + [text])


def main():
    out = ["* Written by spice/orolinestore.py; edit that script, not this file.",
           line(".subckt orolinestore CLK WEN", nets("WA", BITS), nets("DIN", COLUMNS), "REN", nets("RA", BITS),
                nets("DOUT", COLUMNS), "READY SLEEP VDD VDDA VSS"), ""]

    out += ["* header and sleep control", "Xheader SLEEP READY CLAMP VDD VDDP VSS header", ""]
    out += ["* clock phases and input latches",
            line("Xctrl CLK WEN REN", nets("WA", BITS), nets("RA", BITS), nets("DIN", COLUMNS), "CLAMP",
                 nets("WAL", BITS), nets("WALB", BITS), nets("RAL", BITS), nets("RALB", BITS),
                 nets("DL", COLUMNS), nets("DLB", COLUMNS), "ENW ENR WE PCHB OLE VDDP VSS ctrl"), ""]
    out += ["* row decoders",
            line("Xwdec", nets("WAL", BITS), nets("WALB", BITS), "ENW CLAMP", nets("WWL", ROWS), "VDDP VSS rowdec"),
            line("Xrdec", nets("RAL", BITS), nets("RALB", BITS), "ENR CLAMP", nets("RWL", ROWS), "VDDP VSS rowdec"), ""]
    out += ["* array",
            line("Xarray VDDA VSS", nets("WWL", ROWS), nets("RWL", ROWS), nets("WBL", COLUMNS),
                 nets("WBLB", COLUMNS), nets("RBL", COLUMNS), "array"), ""]
    out += ["* column periphery"]
    for column in range(COLUMNS):
        out.append(f"Xwdrv{column} WBL{column} WBLB{column} DL{column} DLB{column} WE PCHB VDDP VSS wdrv")
    for column in range(COLUMNS):
        out.append(f"Xrsense{column} RBL{column} PCHB OLE CLAMP DOUT{column} VDDP VDD VSS rsense")
    out += [".ends orolinestore", ""]
    Path(__file__).with_name("orolinestore.spice").write_text("\n".join(out))


if __name__ == "__main__":
    main()
