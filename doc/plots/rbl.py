"""RBL discharge of the two read ports side by side, from a readport run."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from runs import crossing, label, waves  # noqa: E402

PORTS = [("v(rblr)", "reconfigured port (the macro's)"), ("v(rblu)", "usual port")]
WINDOW = (2.5, 7.0)  # ns


def main(folder, png="doc/plots/rbl.png"):
    data = waves(folder, "readport.txt")
    bench, corner = label(folder)
    time = data["time"] * 1e9
    shown = (time >= WINDOW[0]) & (time <= WINDOW[1])
    figure, panels = plt.subplots(1, 2, sharey=True, figsize=(6.4, 4.0), dpi=100)
    half = data["v(rblr)"][0] / 2
    edge = crossing(time, data["v(rwlacc)"], half)
    for axes, (vector, name) in zip(panels, PORTS):
        delay = crossing(time, data[vector], half) - edge
        axes.plot(time[shown], data["v(rwlacc)"][shown], linewidth=1, linestyle="--", label="RWL")
        axes.plot(time[shown], data[vector][shown], linewidth=1.2, label="RBL")
        axes.set_title(f"{name}\nRWL to RBL at half the rail: {delay * 1000:.0f} ps", fontsize=8)
        axes.set_xlabel("time (ns)", fontsize=8)
        axes.tick_params(labelsize=7)
        axes.grid(linewidth=0.3)
    panels[0].set_ylabel("V", fontsize=8)
    panels[0].legend(fontsize=7, loc="center right")
    figure.suptitle(f"Read of 1 against 127 zeros at {corner} "
                    "(transistors: extracted bitcells, schematic bench devices)", fontsize=9)
    figure.text(0.01, 0.01, f"signoff sim {bench} --corner {corner}", fontsize=7)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(png)


if __name__ == "__main__":
    main(*sys.argv[1:])
