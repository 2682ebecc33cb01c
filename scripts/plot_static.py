#!/usr/bin/env python3
# =============================================================================
# plot_static.py  Driver static power by state at two temperatures
# =============================================================================

import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from wordline.figures import FigureError, read_figures

STATES = (
    ("idle", "idle"),
    ("write_off", "write\nstrobe low"),
    ("write_on", "write\nstrobe high"),
    ("read_off", "read\nstrobe low"),
    ("read_on", "read\nstrobe high"),
    ("erase_off", "erase\nstrobe low"),
    ("erase_on", "erase\nstrobe high"),
)


def state_powers(path):
    """Static power of each state in nW, in the order of STATES."""
    names = [f"{state}_nw" for state, _ in STATES]
    figures = read_figures(path, names)
    return [figures[name] for name in names]


def main(argv=None):
    parser = argparse.ArgumentParser(description="static power bar chart")
    parser.add_argument("cool", help="post.log of the static bench at 27 C")
    parser.add_argument("hot", help="post.log of the static bench at 85 C")
    parser.add_argument("image", help="PNG to write")
    parser.add_argument("--run", required=True, help="the run, named in the footer")
    args = parser.parse_args(argv)

    try:
        cool, hot = state_powers(args.cool), state_powers(args.hot)
    except FigureError as error:
        print(f"plot_static: {error}", file=sys.stderr)
        return 1

    # bars
    figure, axes = plt.subplots(figsize=(8, 3.8), dpi=90)
    positions = range(len(STATES))
    width = 0.38
    for offset, values, label, color in ((-width / 2, cool, "27 C", "tab:blue"),
                                         (width / 2, hot, "85 C", "tab:red")):
        bars = axes.bar([p + offset for p in positions], values, width, label=label,
                        color=color)
        axes.bar_label(bars, fmt="%.1f", fontsize=7, padding=1)

    # axes and footer
    axes.set_xticks(list(positions))
    axes.set_xticklabels([label for _, label in STATES], fontsize=8)
    axes.set_ylabel("static power (nW)")
    axes.set_ylim(0, max(hot + cool) * 1.2)
    axes.legend(loc="upper left", fontsize=8)
    axes.set_title("Driver static power by state, typical process", fontsize=10)
    figure.text(0.99, 0.01, args.run, ha="right", va="bottom", fontsize=7, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(args.image)
    return 0


if __name__ == "__main__":
    sys.exit(main())
