# =============================================================================
# plot_sweeps.py  Delay against load and rows switching, model and transistors
# =============================================================================

import argparse
import json
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

MODES = ("write", "read", "erase")


def slowest(figures, mode):
    return max(figures[f"{mode}_work_ns"], figures[f"{mode}_return_ns"])


def panel(path, cases, key, label, run):
    figure, axis = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    for mode, colour in zip(MODES, ("tab:red", "tab:blue", "tab:green")):
        points = sorted((case[key], slowest(case["transistors_ns"], mode),
                         slowest(case["model_ns"], mode)) for case in cases)
        axis.plot([p[0] for p in points], [p[1] for p in points], "o-", color=colour,
                  label=f"{mode}, transistors", markersize=4)
        axis.plot([p[0] for p in points], [p[2] for p in points], "x--", color=colour,
                  label=f"{mode}, model", markersize=5)
    axis.axhline(40, color="black", linewidth=0.8, linestyle=":")
    axis.set_xlabel(label)
    axis.set_ylabel("strobe to 90 % at the far end (ns)")
    if key == "rows":
        axis.set_xscale("log", base=2)
    axis.legend(fontsize=6, ncol=2)
    figure.text(0.01, 0.01, run, fontsize=6)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="plot the datasheet sweeps")
    parser.add_argument("sweeps", help="sweeps.json of a sweeps run")
    parser.add_argument("load_png")
    parser.add_argument("rows_png")
    parser.add_argument("--run", required=True)
    args = parser.parse_args(argv)
    try:
        with open(args.sweeps) as handle:
            cases = json.load(handle)["cases"]
    except (OSError, ValueError, KeyError) as error:
        print(f"plot_sweeps: cannot read {args.sweeps}: {error}", file=sys.stderr)
        return 1
    loads = [case for case in cases if case["rows"] == 64]
    rows = [case for case in cases if case["load_pf"] == 2.0]
    if len(loads) < 2 or len(rows) < 2:
        print("plot_sweeps: the run lacks its load or row cases", file=sys.stderr)
        return 1
    panel(args.load_png, loads, "load_pf", "row capacitance, 64 rows switching (pF)", args.run)
    panel(args.rows_png, rows, "rows", "rows switching together, 2 pF each", args.run)
    return 0


if __name__ == "__main__":
    sys.exit(main())
