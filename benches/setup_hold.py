#!/usr/bin/env python3
"""Types out benches/setup_hold.sp: setup and hold of the input latches at the pins."""

import sys
from pathlib import Path

HERE = Path(__file__).parent
sys.path.insert(0, str(HERE.parent / "spice"))

from rowdec import LINE, fet  # noqa: E402
from stimulus import BITS, COLUMNS, EDGE, HIGH_MIN, KIT_CELLS, LOW_MIN, ROWS, wrap  # noqa: E402

FIRST = 3.0  # ns, the rising edge that the setup cases aim at
SECOND = FIRST + HIGH_MIN + LOW_MIN  # the rising edge of the hold cases
STOP = SECOND + HIGH_MIN + 0.3
SPAN = 1.28  # ns each side of the edge
STEPS = 8  # halvings, to SPAN/2**(STEPS-1) = 10 ps
WBL_LOAD = 120  # fF a write bitline, the write budget's

KINDS = ("addr", "data", "enable")
CHECKS = ("setup", "hold")

# Each pin makes a setup move at the first edge and the opposite hold move at the second,
# so a pin that rises into the first edge holds a 1 against a fall after the second.
# The address groups hold light (A0-A3) and heavy (A4-A6) decoder inputs of both ports.
RISING = {
    "addr": ["WA0", "WA2", "WA4", "WA6", "RA1", "RA3", "RA5"],
    "data": [f"DIN{bit}" for bit in range(0, COLUMNS, 2)],
    "enable": ["WEN"],
}
FALLING = {
    "addr": ["WA1", "WA3", "WA5", "RA0", "RA2", "RA4", "RA6"],
    "data": [f"DIN{bit}" for bit in range(1, COLUMNS, 2)],
    "enable": ["REN"],
}


def latched(pin):
    """The latch outputs that a pin's value reaches."""
    if pin in ("WEN", "REN"):
        return [f"xctrl.{pin.lower()}_l"]
    if pin.startswith("DIN"):
        return [f"DL{pin[3:]}", f"DLB{pin[3:]}"]
    port, bit = pin[0], pin[2:]
    return [f"{port}AL{bit}", f"{port}ALB{bit}"]


def cases():
    """(name, pins, edge, direction of the move, level each output must keep)."""
    found = []
    for kind in KINDS:
        found += [(f"setup_{kind}_rise", RISING[kind], 1, "rise", 1),
                  (f"setup_{kind}_fall", FALLING[kind], 1, "fall", 0),
                  (f"hold_{kind}_fall", RISING[kind], 2, "fall", 1),
                  (f"hold_{kind}_rise", FALLING[kind], 2, "rise", 0)]
    return found


def source(pin, start, setup, hold):
    """The pin's source moves at FIRST less setup and back at SECOND plus hold, 50% points."""
    other = 1 - start
    half = EDGE / 2
    points = ["0", f"{{{start}*vdd}}",
              f"{{({FIRST}-{setup}-{half})*1e-9}}", f"{{{start}*vdd}}",
              f"{{({FIRST}-{setup}+{half})*1e-9}}", f"{{{other}*vdd}}",
              f"{{({SECOND}+{hold}-{half})*1e-9}}", f"{{{other}*vdd}}",
              f"{{({SECOND}+{hold}+{half})*1e-9}}", f"{{{start}*vdd}}"]
    return wrap([f"V{pin} {pin}_SRC VSS", "pwl(", *points, ")"])


def clock():
    points, level = ["0", "0"], 0
    for time in (FIRST, FIRST + HIGH_MIN, SECOND, SECOND + HIGH_MIN):
        other = 1 - level
        points += [f"{time - EDGE / 2:.3f}n", f"{{{level}*vdd}}", f"{time + EDGE / 2:.3f}n", f"{{{other}*vdd}}"]
        level = other
    return wrap(["VCLK CLK_SRC VSS", "pwl(", *points, ")"])


def predecoders(port, lines):
    """One port's predecoders, their lines and the final NAND3 gates on each line."""
    enable = f"EN{port}"

    def bit(index, value):
        return f"{port}AL{index}" if value else f"{port}ALB{index}"

    for line in range(4):
        lines.append(f"X{port}PA{line} {bit(0, line & 1)} {bit(1, line & 2)} {port}PA{line} VDDP VSS rowdec_pre2")
        lines.append(f"X{port}PB{line} {bit(2, line & 1)} {bit(3, line & 2)} {port}PB{line} VDDP VSS rowdec_pre2")
    for line in range(8):
        lines.append(f"X{port}PC{line} {enable} {bit(4, line & 1)} {bit(5, line & 2)} {bit(6, line & 4)} "
                     f"{port}PC{line} VDDP VSS rowdec_pre3")
    for name, count, rows in (("PA", 4, ROWS // 4), ("PB", 4, ROWS // 4), ("PC", 8, ROWS // 8)):
        for line in range(count):
            net = f"{port}{name}{line}"
            lines += [f"C{net} {net} VSS {LINE:.0f}f",
                      fet(f"N{net}", "VSS", net, "VSS", "n", 1.0) + f" m={rows}",
                      fet(f"P{net}", "VDDP", net, "VDDP", "p", 0.84) + f" m={rows}"]


def deck():
    lines = ["* orolinestore setup and hold testbench",
             "* Written by benches/setup_hold.py; edit that script, not this file.",
             "* The input latches and the phase generator with the loads that they drive in the macro.", ""]
    lines += [f".include ../spice/{block}.spice" for block in ("wiring", "ctrl", "rowdec", "wdrv", "header")]
    lines += [f".include {KIT_CELLS}", "", ".param vdd=1.8"]
    lines += [f".param {name}=0" for name, *_ in cases()]

    lines += ["", "* supplies: the macro's through 1 ohm, the bench buffers' on their own",
              "VSUP VSUP VSS {vdd}", "RSUP VSUP VDD 1", "VBUF VBUF VSS {vdd}", "VGND VSS 0 0", "",
              "* header, awake from the start, gives VDDP and CLAMP",
              "VSLEEP SLEEP_SRC VSS 0", "XBSLEEP SLEEP_SRC VSS VSS VBUF VBUF SLEEP sky130_fd_sc_hd__buf_2",
              "Xheader SLEEP READY CLAMP VDD VDDP VSS header", ""]

    address = [f"WA{bit}" for bit in range(BITS)] + [f"RA{bit}" for bit in range(BITS)]
    latches = " ".join([f"WAL{bit}" for bit in range(BITS)] + [f"WALB{bit}" for bit in range(BITS)]
                       + [f"RAL{bit}" for bit in range(BITS)] + [f"RALB{bit}" for bit in range(BITS)]
                       + [f"DL{bit}" for bit in range(COLUMNS)] + [f"DLB{bit}" for bit in range(COLUMNS)])
    pins = ["CLK", "WEN", "REN", *address, *(f"DIN{bit}" for bit in range(COLUMNS))]
    lines += ["* control block"]
    lines += wrap(["Xctrl", *pins, "CLAMP", *latches.split(), "ENW ENR WE PCHB OLE VDDP VSS ctrl"])

    lines += ["", "* pins, through kit buffers on the bench supply", *clock(),
              "XBCLK CLK_SRC VSS VSS VBUF VBUF CLK sky130_fd_sc_hd__buf_2"]
    for kind in KINDS:
        for start, group in ((0, RISING[kind]), (1, FALLING[kind])):
            setup = f"setup_{kind}_{'rise' if start == 0 else 'fall'}"
            hold = f"hold_{kind}_{'fall' if start == 0 else 'rise'}"
            for pin in group:
                lines += source(pin, start, setup, hold)
                lines.append(f"XB{pin} {pin}_SRC VSS VSS VBUF VBUF {pin} sky130_fd_sc_hd__buf_2")

    lines += ["", "* decoders"]
    for port in ("W", "R"):
        predecoders(port, lines)

    lines += ["", "* write drivers, bitlines at the write budget's load"]
    for column in range(COLUMNS):
        lines += [f"Xwdrv{column} WBL{column} WBLB{column} DL{column} DLB{column} WE PCHB VDDP VSS wdrv",
                  f"CWBL{column} WBL{column} VSS {WBL_LOAD}f", f"CWBLB{column} WBLB{column} VSS {WBL_LOAD}f"]
    # The sense columns load PCHB and OLE with gates alone, and the row clamps load CLAMP.
    lines += ["", "* read precharge, output latch and clamp gates",
              fet("PRECHARGE", "VDDP", "PCHB", "VDDP", "p", 2.0) + f" m={COLUMNS}",
              fet("OLEN", "VSS", "OLE", "VSS", "n", 0.84) + f" m={COLUMNS}",
              fet("OLEP", "VDDP", "OLE", "VDDP", "p", 0.84) + f" m={COLUMNS}",
              fet("CLAMPS", "VSS", "CLAMP", "VSS", "n", 0.42) + f" m={2 * ROWS + 3 * COLUMNS}"]

    outputs = sorted({node for _, group, *_ in cases() for pin in group for node in latched(pin)})
    saves = ["v(vdd)", "v(clk)", "v(xctrl.act)", *(f"v({pin})" for pin in ["WA0", "WA1", "DIN0", "DIN1", "WEN", "REN"]),
             *(f"v({node})" for node in outputs)]
    run = ["save " + " ".join(saves[index:index + 12]) for index in range(0, len(saves), 12)]

    run += ["", "* brackets, ns at the sources; a case never passed stays at 1000", "setplot const"]
    for name, *_ in cases():
        run += [f"let {name}_low = {-SPAN}", f"let {name}_high = {SPAN}", f"let {name}_ns = 1000"]

    run += ["", f"repeat {STEPS}", "  setplot const"]
    for name, *_ in cases():
        run += [f"  let {name}_mid = ({name}_low + {name}_high)/2", f"  alterparam {name} = $&{name}_mid"]
    run += ["  reset", f"  tran 0.01n {STOP:.3f}n 0 0.2n", "",
            "  let vrail = v(vdd)[0]", "  let vhalf = vrail/2",
            "  meas tran edge1 when v(clk)=vhalf rise=1", "  meas tran edge2 when v(clk)=vhalf rise=2",
            "  meas tran close1 when v(clk)=vhalf fall=1", "  meas tran close2 when v(clk)=vhalf fall=2",
            "  meas tran act1 when v(xctrl.act)=vhalf rise=1", "  meas tran act2 when v(xctrl.act)=vhalf rise=2"]
    for name, group, edge, direction, level in cases():
        # a latch output must stay within 10% of its rail from ACT to the end of the high phase
        run += ["", f"  * {name.replace('_', ' ')}", "  let pass = 1"]
        for pin in group:
            for index, node in enumerate(latched(pin)):
                high = level if index == 0 else 1 - level
                run += [f"  meas tran level {'min' if high else 'max'} v({node}) from=$&act{edge} to=$&close{edge}",
                        f"  if level {'<' if high else '>'} {'0.9' if high else '0.1'}*vrail", "    let pass = 0", "  end"]
        # Every pin moves once each way. Setup counts from the move to the edge, and hold the other way.
        sign = f"edge{edge} - moved" if edge == 1 else f"moved - edge{edge}"
        run += [f"  meas tran moved when v({group[0].lower()})=vhalf {direction}=1",
                f"  let figure = ({sign})*1e9", f"  set {name}_pass = $&pass", f"  set {name}_figure = $&figure"]

    run += ["", "  setplot const", "  destroy all"]
    for name, *_ in cases():
        run += [f"  if ${name}_pass", f"    let {name}_high = {name}_mid", f"    let {name}_ns = ${name}_figure",
                "  else", f"    let {name}_low = {name}_mid", "  end"]
    run += ["end", ""]

    # worst of rising and falling moves, then of every pin
    run += ["let tsu_ns = -1000", "let th_ns = -1000"]
    for check, short in (("setup", "tsu"), ("hold", "th")):
        for kind in KINDS:
            name = f"{short}_{kind}_ns"
            rise, fall = f"{check}_{kind}_rise_ns", f"{check}_{kind}_fall_ns"
            run += [f"let {name} = {rise}", f"if {fall} > {rise}", f"  let {name} = {fall}", "end",
                    f"if {name} > {short}_ns", f"  let {short}_ns = {name}", "end"]
    names = [f"{name}_ns" for name, *_ in cases()]
    names += [f"{short}_{kind}_ns" for short in ("tsu", "th") for kind in KINDS] + ["tsu_ns", "th_ns"]
    run += [f'echo "{name} = $&{name}"' for name in names]
    lines += ["", ".control"] + run + [".endc", ".end", ""]
    return lines


def main():
    (HERE / "setup_hold.sp").write_text("\n".join(deck()))


if __name__ == "__main__":
    main()
