"""
# =============================================================================
# full_drc.py  Kit's full KLayout deck on one row and abutted rows
# =============================================================================

The kit's full deck ships with its front-end rules off and four threads, so a
copy with both changed is written to a temporary folder for each run. The
high-voltage diffusion and tap rules (hvdifftap) are among the front-end rules
that neither Magic's rules nor the manufacturing deck check in full.

    python3 scripts/full_drc.py build/layout/driver.gds build/full_drc
"""

import argparse
import os
import subprocess
import sys
import tempfile

import klayout.db as db

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from wordline.drc_report import DrcReportError, failing, item_counts  # noqa: E402

SETTINGS = {
    "FEOL    = false": "FEOL    = true",
    "threads(4)": "threads(1)",
}
GATED = "hvdifftap"


def deck_copy(deck, folder):
    """The kit's deck with front-end rules on and one thread."""
    try:
        with open(deck) as handle:
            text = handle.read()
    except OSError as error:
        sys.exit(f"full_drc: cannot read the kit's deck: {error}")
    for old, new in SETTINGS.items():
        if text.count(old) != 1:
            sys.exit(f"full_drc: '{old}' is not in {deck} exactly once")
        text = text.replace(old, new)
    path = os.path.join(folder, os.path.basename(deck))
    with open(path, "w") as handle:
        handle.write(text)
    return path


def abut(gds, cell, rows, pitch, path):
    """Rows of the cell stacked at the pitch, as a bank places them."""
    layout = db.Layout()
    layout.read(gds)
    row = layout.cell(cell)
    if row is None:
        sys.exit(f"full_drc: {gds} has no cell {cell}")
    top = layout.create_cell(f"{cell}_x{rows}")
    step = round(pitch / layout.dbu)
    for index in range(rows):
        top.insert(db.CellInstArray(row.cell_index(), db.Trans(0, index * step)))
    options = db.SaveLayoutOptions()
    options.add_cell(top.cell_index())
    layout.write(path, options)


def run_deck(deck, gds, report, log):
    gds, report = os.path.abspath(gds), os.path.abspath(report)
    if os.path.exists(report):
        os.remove(report)
    with open(log, "w") as handle:
        result = subprocess.run(
            ["klayout", "-b", "-r", deck, "-rd", f"input={gds}", "-rd", f"report={report}"],
            stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        sys.exit(f"full_drc: klayout stopped with code {result.returncode}, see {log}")
    try:
        return item_counts(report)
    except DrcReportError as error:
        sys.exit(f"full_drc: {error}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("out_dir")
    parser.add_argument("--cell", default="driver")
    parser.add_argument("--rows", type=int, default=3)
    parser.add_argument("--pitch", type=float, default=12.0)
    args = parser.parse_args()

    if not os.path.isfile(args.gds):
        sys.exit(f"full_drc: no layout at {args.gds}")
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        sys.exit("full_drc: PDK_ROOT is not set")
    deck = os.path.join(kit, os.environ.get("PDK", "sky130A"), "libs.tech", "klayout",
                        "drc", "sky130A.lydrc")
    os.makedirs(args.out_dir, exist_ok=True)

    misses = []
    with tempfile.TemporaryDirectory() as folder:
        deck = deck_copy(deck, folder)
        rows_gds = os.path.join(folder, f"{args.cell}_x{args.rows}.gds")
        abut(args.gds, args.cell, args.rows, args.pitch, rows_gds)
        for name, gds in ((args.cell, args.gds), (f"{args.cell}_x{args.rows}", rows_gds)):
            report = os.path.join(args.out_dir, f"{name}.lyrdb")
            counts = run_deck(deck, gds, report, os.path.join(args.out_dir, f"{name}.log"))
            found = {rule: number for rule, number in counts.items() if number > 0}
            listed = ", ".join(f"{rule} {number}" for rule, number in sorted(found.items()))
            print(f"full_drc: {name}: {sum(found.values())} items"
                  + (f" ({listed})" if listed else ""))
            try:
                gated = failing(counts, GATED)
            except DrcReportError as error:
                sys.exit(f"full_drc: {report}: {error}")
            misses += [f"{name} {rule} {number}" for rule, number in gated.items()]

    if misses:
        sys.exit("full_drc: FAIL " + ", ".join(misses))
    print(f"full_drc: PASS, no {GATED} item")


if __name__ == "__main__":
    main()
