#!/usr/bin/env python3
# =============================================================================
# plot_stress.py  Worst device voltages by class against ratings
# =============================================================================

import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from wordline.figures import FigureError, read_figures
from wordline.stress import CLASS_RATINGS

SUFFIXES = ("_vgs_max_v", "_vds_max_v")


def class_figures(path):
    """(class, worst |Vgs|, worst |Vds|) of every class that the log holds,
    high-voltage classes first."""
    figures = read_figures(path)
    names = sorted({name[: -len(SUFFIXES[0])] for name in figures
                    if name.endswith(SUFFIXES[0]) and name != SUFFIXES[0][1:]})
    if not names:
        raise FigureError(f"{path} holds no device class figures")
    missing = [name + SUFFIXES[1] for name in names if name + SUFFIXES[1] not in figures]
    if missing:
        raise FigureError(f"{path} lacks {', '.join(missing)}")
    names.sort(key=lambda name: (CLASS_RATINGS.get(name, (0.0, 0.0))[1] < 5, name))
    return [(name, figures[name + SUFFIXES[0]], figures[name + SUFFIXES[1]]) for name in names]


def main(argv=None):
    parser = argparse.ArgumentParser(description="stress margin by device class")
    parser.add_argument("log", help="output of the stress bench")
    parser.add_argument("image", help="PNG to write")
    parser.add_argument("--run", required=True, help="the run, named in the footer")
    args = parser.parse_args(argv)

    try:
        classes = class_figures(args.log)
    except FigureError as error:
        print(f"plot_stress: {error}", file=sys.stderr)
        return 1

    # bars with the rating of each
    figure, axes = plt.subplots(figsize=(8, 3.8), dpi=90)
    width = 0.36
    labelled = set()
    for index, (name, vgs, vds) in enumerate(classes):
        ratings = CLASS_RATINGS.get(name)
        for offset, value, color, which, label in (
                (-width / 2, vgs, "tab:blue", 0, "worst |Vgs|"),
                (width / 2, vds, "tab:orange", 1, "worst |Vds|")):
            x = index + offset
            axes.bar(x, value, width, color=color,
                     label=None if label in labelled else label)
            labelled.add(label)
            if ratings:
                limit = ratings[which]
                axes.hlines(limit, x - width / 2, x + width / 2, color="black", linewidth=1.5,
                            label=None if "rating" in labelled else "rating, margin in V above")
                labelled.add("rating")
                axes.text(x, max(value, limit) + 0.15, f"{limit - value:+.2f}",
                          ha="center", va="bottom", fontsize=7)
            else:
                axes.text(x, value + 0.15, "no rating", ha="center", va="bottom", fontsize=6)

    # axes and footer
    axes.set_xticks(range(len(classes)))
    axes.set_xticklabels([name for name, _, _ in classes], fontsize=8)
    axes.set_ylabel("V")
    axes.set_ylim(0, 12)
    axes.legend(loc="upper right", fontsize=8)
    axes.set_title("Device stress by class over the function and startup runs", fontsize=10)
    figure.text(0.99, 0.01, args.run, ha="right", va="bottom", fontsize=7, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(args.image)
    return 0


if __name__ == "__main__":
    sys.exit(main())
