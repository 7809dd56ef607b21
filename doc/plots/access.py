"""Read access time at the five corners, from a sign-off run's spec/values.csv."""

import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot", "fs_hot", "sf_hot"]
LIMIT, STRETCH = 7.0, 5.0


def main(values, run=None, png="doc/plots/access.png"):
    times = {corner: [] for corner in CORNERS}
    with open(values) as table:
        for row in csv.DictReader(table):
            if row["row"] == "read_access_time" and row["where"] in times:
                times[row["where"]].append(float(row["value"]))
    missing = [corner for corner in CORNERS if len(times[corner]) != 2]
    if missing:
        sys.exit(f"{values}: no read_access_time pair at {', '.join(missing)}")

    # the access bench prints the background of 0 first, then the background of 1
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    places = range(len(CORNERS))
    width = 0.38
    for offset, index, name in ((-width / 2, 0, "other 127 cells at 0"), (width / 2, 1, "other 127 cells at 1")):
        bars = axes.bar([place + offset for place in places], [times[corner][index] for corner in CORNERS],
                        width, label=name)
        axes.bar_label(bars, fmt="%.2f", fontsize=7)
    axes.axhline(LIMIT, color="tab:red", linewidth=1, label="limit, 7 ns")
    axes.axhline(STRETCH, color="tab:red", linewidth=1, linestyle="--", label="stretch goal, 5 ns")
    axes.set_xticks(list(places), CORNERS)
    axes.set_ylabel("CLK to DOUT at 50% (ns)")
    axes.set_ylim(0, 9)
    axes.legend(fontsize=7, loc="upper center", ncol=2)
    axes.set_title("Read access time by corner (transistors: extracted bitcells, schematic periphery)", fontsize=9)
    figure.text(0.01, 0.01, f"read_access_time rows of {run or values}", fontsize=7)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(png)


if __name__ == "__main__":
    main(*sys.argv[1:])
