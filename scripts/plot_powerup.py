#!/usr/bin/env python3
"""Power-on release in the whole-macro power-up bench, before and after the Schmitt-trigger detector"""

import argparse
import math
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

NODES = [
    ("v(vddc)", "VDDC"),
    ("v(xdut.xpor.s)", "S"),
    ("v(xdut.xpor.a)", "A"),
    ("v(xdut.pgmok)", "PGMOK"),
    ("v(xdut.xls_rwlen0.en)", "EN of the RWLEN0 shifter"),
    ("v(rwlen0)", "RWLEN0 at its buffer"),
]


def read_waves(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    names = [name.lower() for name in lines[0]]
    columns = {name: [] for name in names}
    for words in lines[1:]:
        for name, word in zip(names, words):
            columns[name].append(float(word))
    return columns


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("before", help="wrdata file of the run with the hysteresis leg on S")
    parser.add_argument("after", help="wrdata file of the run with the Schmitt trigger alone")
    parser.add_argument("--png", default="doc/powerup_release.png")
    parser.add_argument("--start", type=float, default=0.96e-3, help="window start, s")
    parser.add_argument("--stop", type=float, default=1.02e-3, help="window end, s")
    options = parser.parse_args()

    # Read both runs
    runs = []
    for title, path in (("hysteresis through S: the run stops", options.before), ("Schmitt trigger, no feedback on S", options.after)):
        print(f"reading {path}")
        runs.append((title, read_waves(path)))

    # Draw one panel a run, every node against time in us
    figure, axes = plt.subplots(1, 2, figsize=(9, 3.4), sharey=True)
    for axis, (title, waves) in zip(axes, runs):
        time = waves["time"]
        keep = [index for index, value in enumerate(time) if options.start <= value <= options.stop]
        for node, name in NODES:
            values = [waves[node][index] for index in keep]
            axis.plot([time[index] * 1e6 for index in keep], values, label=name, linewidth=1.0)
        end = time[keep[-1]] * 1e6
        if not math.isclose(time[-1], options.stop) and time[-1] < options.stop:
            axis.axvline(end, color="black", linestyle=":", linewidth=0.8)
        axis.set_title(title, fontsize=9)
        axis.set_xlabel("time (us)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("V")
    axes[0].legend(fontsize=7, loc="center left")
    figure.tight_layout()
    figure.savefig(options.png, dpi=90)
    print(f"wrote {options.png}")


if __name__ == "__main__":
    main()
