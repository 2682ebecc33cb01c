#!/usr/bin/env python3
# =============================================================================
# plot_function.py  Word line and bank rails of the function bench
# =============================================================================

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from wordline.function_check import CheckError, read_table


def main(table_path, image_path):
    try:
        columns = read_table(table_path)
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
    figure.tight_layout()
    figure.savefig(image_path)
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:3]))
