#!/usr/bin/env python3
# =============================================================================
# plot_function.py  Word line and bank rails of the function bench
# =============================================================================

import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from wordline.function_check import CheckError, read_table


def main(argv=None):
    parser = argparse.ArgumentParser(description="word line and bank rails of the function bench")
    parser.add_argument("table", help="function.dat of the function bench")
    parser.add_argument("image", help="PNG to write")
    parser.add_argument("--run", required=True, help="the run, named in the footer")
    args = parser.parse_args(argv)

    try:
        columns = read_table(args.table)
    except CheckError as error:
        print(f"plot_function: {error}", file=sys.stderr)
        return 1
    time = [t * 1e6 for t in columns["time"]]

    figure, axes = plt.subplots(2, 1, figsize=(8, 4.5), sharex=True, dpi=90)
    axes[0].plot(time, columns["v(wl_far)"], color="black", linewidth=0.8, label="WL far end")
    axes[0].set_ylabel("V")
    axes[0].legend(loc="upper right", fontsize=8)
    for name, label in (("v(vtop)", "VTOP"), ("v(vbot)", "VBOT"), ("v(viso)", "VISO"),
                        ("v(vmid)", "VMID")):
        axes[1].plot(time, columns[name], linewidth=0.8, label=label)
    axes[1].set_ylabel("V")
    axes[1].set_xlabel("time (us)")
    axes[1].legend(loc="upper right", fontsize=8, ncol=4)
    figure.text(0.99, 0.01, args.run, ha="right", va="bottom", fontsize=7, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(args.image)
    return 0


if __name__ == "__main__":
    sys.exit(main())
