#!/usr/bin/env python3
# =============================================================================
# plot_edges.py  Far-end word line on each strobe edge
# =============================================================================

import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from wordline.function_check import CheckError, read_table

# Searches start 100 ns ahead of each strobe edge of bench/edges.sp, as its
# measures do.
MODES = (
    ("write", 5.9e-6, 6.4e-6, "tab:red"),
    ("read", 7.9e-6, 8.4e-6, "tab:green"),
    ("erase", 10.9e-6, 11.4e-6, "tab:blue"),
)
BEFORE, AFTER = 10e-9, 60e-9


class EdgeError(Exception):
    pass


def crossing(time, values, level, after, rising):
    """First time after a given time at which values cross level in one
    direction, linearly interpolated."""
    time, values = np.asarray(time), np.asarray(values)
    above = values >= level
    steps = above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1]
    found = np.flatnonzero(steps & (time[1:] > after))
    if not found.size:
        direction = "rise" if rising else "fall"
        raise EdgeError(f"no {direction} through {level:g} V after {after * 1e6:g} us")
    index = found[0]
    share = (level - values[index]) / (values[index + 1] - values[index])
    return float(time[index] + share * (time[index + 1] - time[index]))


def aligned(time, values, edge):
    """The part of a trace around an edge, in ns from the edge."""
    time, values = np.asarray(time), np.asarray(values)
    inside = (time >= edge - BEFORE) & (time <= edge + AFTER)
    return (time[inside] - edge) * 1e9, values[inside]


def main(argv=None):
    parser = argparse.ArgumentParser(description="WL far end on each strobe edge")
    parser.add_argument("table", help="edges.dat of the edges bench")
    parser.add_argument("image", help="PNG to write")
    parser.add_argument("--run", required=True, help="the run, named in the footer")
    args = parser.parse_args(argv)

    try:
        columns = read_table(args.table, ("time", "v(strobe)", "v(wl_far)"))
        time, strobe, far = columns["time"], columns["v(strobe)"], columns["v(wl_far)"]
        half = max(strobe) / 2
        edges = [(name, crossing(time, strobe, half, rise_after, True),
                  crossing(time, strobe, half, fall_after, False), color)
                 for name, rise_after, fall_after, color in MODES]
    except (CheckError, EdgeError) as error:
        print(f"plot_edges: {error}", file=sys.stderr)
        return 1

    # one panel per strobe edge
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.8), dpi=90, sharey=True)
    for panel, (title, which) in zip(axes, (("strobe rising", 1), ("strobe falling", 2))):
        for edge in edges:
            x, y = aligned(time, far, edge[which])
            panel.plot(x, y, color=edge[3], linewidth=1.0, label=edge[0])
        panel.axvline(0, color="0.5", linestyle="--", linewidth=0.7)
        panel.axhline(0, color="0.8", linewidth=0.6)
        panel.set_title(title, fontsize=9)
        panel.set_xlabel("time from strobe at VDD/2 (ns)")
        panel.set_xlim(-BEFORE * 1e9, AFTER * 1e9)
        panel.grid(color="0.92", linewidth=0.5)
        panel.tick_params(labelsize=8)
    axes[0].set_ylabel("WL far end (V)")
    axes[0].legend(loc="center right", fontsize=8)
    figure.suptitle("Word line at the far end of the 2 pF row", fontsize=10)
    figure.text(0.99, 0.01, args.run, ha="right", va="bottom", fontsize=7, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(args.image)
    return 0


if __name__ == "__main__":
    sys.exit(main())
