"""The wake from sleep at one corner, from a wake_plot run."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from runs import crossing, label, waves  # noqa: E402

SIGNALS = [("v(sleep)", "SLEEP"), ("v(xdut.vddp)", "VDDP"), ("v(ready)", "READY"), ("v(clk)", "CLK"),
           ("v(dout14)", "DOUT14")]


def main(folder, png="doc/plots/wake.png"):
    data = waves(folder, "wake.txt")
    bench, corner = label(folder)
    time = data["time"] * 1e9
    half = data["v(sleep)"][0] / 2
    asleep = crossing(time, data["v(sleep)"], half)
    valid = crossing(time, data["v(dout14)"], half)
    figure, rows = plt.subplots(len(SIGNALS), 1, sharex=True, figsize=(6.4, 4.0), dpi=100)
    for axes, (vector, name) in zip(rows, SIGNALS):
        axes.plot(time, data[vector], linewidth=1)
        axes.set_ylabel(name, rotation=0, ha="right", va="center", fontsize=8)
        axes.set_ylim(-0.2, 2.0)
        axes.set_yticks([0, 1.6])
        axes.tick_params(labelsize=7)
        axes.grid(linewidth=0.3)
        for moment in (asleep, valid):
            axes.axvline(moment, color="tab:gray", linewidth=0.8, linestyle="--")
    rows[-1].set_xlabel("time (ns)", fontsize=8)
    figure.suptitle(f"Wake from sleep at {corner} and a first read of 1, SLEEP to DOUT {valid - asleep:.1f} ns\n"
                    "(transistors: extracted bitcells, schematic periphery)", fontsize=9)
    figure.text(0.01, 0.01, f"signoff sim {bench} --corner {corner}", fontsize=7)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(png)


if __name__ == "__main__":
    main(*sys.argv[1:])
