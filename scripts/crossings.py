#!/usr/bin/env python3
# =============================================================================
# crossings.py  Table of the block benches at the corner crossings
# =============================================================================

import argparse
import re
import sys
import textwrap
import tomllib
from pathlib import Path

# Run from the Makefile as a plain script, so the project root goes on the
# path for the shared figure reader.
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from wordline.figures import FigureError, read_figures as read_log

# Budgets of the architecture that no row of the configuration holds
BUDGETS = {
    "leg":    (15.0, "Ohm", "architecture, Section 5 (VTOP or VBOT leg, stated at ss_hot)"),
    "level":  (50.0, "mV",  "architecture, Section 4 (QN within 50 mV of its rail)"),
    "logic":  (0.0,  "",    "architecture, Section 3 (park forces work, en low blocks)"),
}

# Figures judged at each crossing: figure, row of the configuration or budget
FIGURES = {
    "shifter_pos": [
        ("delay_ns",         "row",    "shifter_pos_delay"),
        ("ramp_stop_v",      "row",    "shifter_pos_ramp"),
        ("ramp_parked_v",    "row",    "shifter_pos_ramp_parked"),
        ("static_nw",        "row",    "shifter_pos_static"),
        ("vgs_max_v",        "row",    "gate_stress"),
        ("vds_max_v",        "row",    "drain_stress"),
    ],
    "shifter_neg": [
        ("delay_ns",         "row",    "shifter_neg_delay"),
        ("ramp_error_v",     "row",    "shifter_neg_ramp"),
        ("static_nw",        "row",    "shifter_neg_static"),
        ("qn_high_error_mv", "budget", "level"),
        ("qn_low_error_mv",  "budget", "level"),
        ("logic_errors",     "budget", "logic"),
        ("vgs_max_v",        "row",    "gate_stress"),
        ("vds_max_v",        "row",    "drain_stress"),
        ("vgd_max_v",        "row",    "drain_stress"),
    ],
    "rail_switch": [
        ("r_top_vpp_ohm",    "budget", "leg"),
        ("r_top_vrd_ohm",    "budget", "leg"),
        ("r_top_gnd_ohm",    "budget", "leg"),
        ("r_bot_vnn_ohm",    "budget", "leg"),
        ("r_bot_gnd_ohm",    "budget", "leg"),
        ("vtop_vrd_first_v", "row",    "vrd_first"),
        ("vgs_max_v",        "row",    "gate_stress"),
        ("vds_max_v",        "row",    "drain_stress"),
    ],
    "bias": [
        ("current_ua",       "row",    "bias_current"),
    ],
    "edges": [
        ("delay_write_ns",   "row",    "delay_write"),
        ("delay_read_ns",    "row",    "delay_read"),
        ("delay_erase_ns",   "row",    "delay_erase"),
        ("edge_write_ns",    "row",    "edge_write"),
        ("edge_read_ns",     "row",    "edge_read"),
        ("edge_erase_ns",    "row",    "edge_erase"),
        ("read_error_mv",    "row",    "read_level"),
    ],
}

FAILURE_LINE = re.compile(r"\bfailed\b|^\s*error\b", re.IGNORECASE)


class CrossingError(Exception):
    pass


# -----------------------------------------------------------------------------
# Inputs
# -----------------------------------------------------------------------------

def load_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CrossingError(f"{path}: {error}") from error


def load_rows(config_path, root):
    """Rows of a configuration and of every file that it includes."""
    config = load_toml(config_path)
    rows = {}
    include = config.get("include", [])
    for name in [include] if isinstance(include, str) else include:
        rows.update(load_rows(root / name, root))
    for row in config.get("spec", []):
        rows[row["name"]] = row
    return rows


def read_figures(log_path):
    """Figures printed in one run's ngspice log, or an error for a failed run."""
    try:
        return read_log(log_path, failure=FAILURE_LINE)
    except FigureError as error:
        raise CrossingError(str(error)) from error


def read_run(folder, post):
    """Figures of one run, from its ngspice log and, for a bench with a post
    step, from that step's log too."""
    figures = read_figures(folder / "run.log")
    if post:
        for name, value in read_figures(folder / "post.log").items():
            if name in figures and figures[name] != value:
                raise CrossingError(f"{folder}: {name} printed as {figures[name]} and {value}")
            figures[name] = value
    return figures


def read_stamp(path):
    try:
        lines = path.read_text().split("\n")
        date, commit, changes = lines[0].strip(), lines[1].strip(), int(lines[2])
    except (OSError, IndexError, ValueError) as error:
        raise CrossingError(f"{path}: no date, commit and change count ({error})") from error
    if not date or not re.fullmatch(r"[0-9a-f]{4,40}", commit):
        raise CrossingError(f"{path}: no date, commit and change count")
    return date, commit, changes


def read_status(path):
    try:
        return int(path.read_text().strip())
    except (OSError, ValueError) as error:
        raise CrossingError(f"{path}: no exit status ({error})") from error


# -----------------------------------------------------------------------------
# Judging
# -----------------------------------------------------------------------------

def limit_of(kind, key, rows):
    """Limit text, bounds, unit, source and whether it is judged here."""
    if kind == "row":
        if key not in rows:
            raise CrossingError(f"no row {key} in the configuration")
        row = rows[key]
        low, high = row.get("min"), row.get("max")
        unit = row.get("unit", "")
        judged = "corners" not in row
        source = f"row {key}" + ("" if judged else " (" + ", ".join(row["corners"]) + " only)")
    else:
        high, unit, source = BUDGETS[key]
        low = None
        judged = True
    parts = []
    if low is not None:
        parts.append(f">= {low:g}")
    if high is not None:
        parts.append(f"<= {high:g}")
    text = " and ".join(parts) + (f" {unit}" if unit else "")
    return text, low, high, source, judged


def judge(value, low, high):
    if value is None:
        return "no figure"
    if low is not None and value < low:
        return "missed"
    if high is not None and value > high:
        return "missed"
    # A lone maximum met only by a negative value is a broken measurement
    if low is None and high is not None and high > 0 and value < 0:
        return "missed"
    return "met"


# -----------------------------------------------------------------------------
# Document
# -----------------------------------------------------------------------------

def rst_table(header, body):
    """A simple table with its columns aligned."""
    widths = [max(len(row[column]) for row in [header] + body) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    def line(row):
        return "  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()
    return [rule, line(header), rule] + [line(row) for row in body] + [rule]


def paragraph(text):
    return textwrap.wrap(text, width=78) + [""]


def corner_text(corner):
    params = corner.get("params", {})
    passives = corner.get("res", "nominal")
    if "cap" in corner and corner["cap"] != passives:
        passives += f" res, {corner['cap']} cap"
    return [
        corner["name"], corner["process"], f"{corner['vdd']:g}",
        f"{params.get('vpp', 0):g}", f"{params.get('vrd', 0):g}",
        f"{params.get('vnn', 0):g}", f"{corner['temp']:g}", passives,
    ]


def build(config_path, run_dir, rows_path, root):
    config = load_toml(config_path)
    corners = config.get("corner", [])
    benches = [bench["name"] for bench in config.get("bench", [])]
    posts = {bench["name"] for bench in config.get("bench", []) if bench.get("post")}
    if not corners or not benches:
        raise CrossingError(f"{config_path}: no corners or no benches")
    missing = [bench for bench in FIGURES if bench not in benches]
    if missing:
        raise CrossingError(f"{config_path}: benches missing: {', '.join(missing)}")
    rows = load_rows(rows_path, root)
    date, commit, changes = read_stamp(run_dir / "run.txt")
    config_name = config.get("name", config_path.stem)
    drawn = sorted(cell["name"] for cell in config.get("cell", []) if cell.get("layout"))

    results, failures, misses = {}, [], []
    for bench in FIGURES:
        status = read_status(run_dir / f"{bench}.status")
        if status != 0:
            failures.append(f"``signoff sim`` of {bench} exited with status {status}.")
        for corner in corners:
            folder = (root / "build" / "signoff" / f"{config_name}.sim.{bench}"
                      / "spec" / bench / corner["name"])
            try:
                results[bench, corner["name"]] = read_run(folder, bench in posts)
            except CrossingError as error:
                results[bench, corner["name"]] = None
                failures.append(f"{bench} at {corner['name']}: {error}")

    stamp = f"{date} on commit {commit}"
    if changes:
        stamp += f", with {changes} files changed or added in the working tree"
    out = [
        "..",
        "   Generated by scripts/crossings.py (make crossings). Edit the script,",
        "   not this file.",
        "",
        "===========================================",
        "Word-Line Driver Macro: Corner Crossings",
        "===========================================",
        "",
    ]
    out += paragraph("This file is generated by scripts/crossings.py from the runs of "
                     "``make crossings``.")
    out += ["1. Runs", "========", ""]
    out += paragraph(
        "The shortest bench of each block is run once at each crossing of the "
        "specification's ranges, outside CI, by ``signoff sim`` on "
        f"crossings/crossings.toml. These figures come from the run of {stamp}. "
        + (f"The drawn {', '.join(drawn)} is simulated from its extracted layout, and "
           "every other block from its transistor schematic."
           if drawn else
           "They are schematic-level figures, from transistor schematics with "
           "no extracted layout."))
    out += paragraph("The crossings are listed in the table below. Voltages are in "
                     "volts and temperatures in degrees Celsius.")
    out += rst_table(
        ["Crossing", "Process", "VDD", "VPP", "VRD", "VNN", "Temp", "Passives"],
        [corner_text(corner) for corner in corners])
    out += ["", "2. Results", "===========", ""]
    out += paragraph(
        "Each figure is judged against the row of signoff/wordline.toml that holds "
        "it, or against the architecture's budget where no row does. A figure whose "
        "row holds at typical only (static power and bias current) is printed and "
        "not judged, because its limit is stated at typical. The other figures of "
        "each bench are in its run logs.")
    for number, bench in enumerate(FIGURES, start=1):
        title = f"2.{number} {bench}"
        out += [title, "-" * len(title), ""]
        limits, values = [], []
        for figure, kind, key in FIGURES[bench]:
            text, low, high, source, judged = limit_of(kind, key, rows)
            limits.append([f"``{figure}``", text, source + ("" if judged else ", not judged here")])
            cells = [f"``{figure}``"]
            for corner in corners:
                figures = results[bench, corner["name"]]
                if figures is None:
                    cells.append("run failed")
                    continue
                value = figures.get(figure)
                verdict = judge(value, low, high)
                if value is None:
                    cells.append("no figure")
                    misses.append(f"{bench} {figure} at {corner['name']}: no figure.")
                elif not judged or verdict == "met":
                    cells.append(f"{value:.4g}")
                else:
                    cells.append(f"**{value:.4g}**")
                    misses.append(f"{bench} {figure} at {corner['name']}: {value:.4g}"
                                  f" against {text} ({source}).")
            values.append(cells)
        out += paragraph(f"The limits of the {bench} figures are given below.")
        out += rst_table(["Figure", "Limit", "Held by"], limits)
        out.append("")
        out += paragraph("The figures at each crossing are given below, with every miss "
                         "in bold.")
        out += rst_table(["Figure"] + [corner["name"] for corner in corners], values)
        out.append("")

    out += ["3. Misses and failed runs", "==========================", ""]
    if misses or failures:
        out += paragraph("Every figure that missed its limit or was not produced, and "
                         "every run that failed, is listed below.")
        for line in failures + misses:
            out += textwrap.wrap(line, width=78, initial_indent="- ", subsequent_indent="  ")
        out.append("")
    else:
        out += paragraph("Every figure met its limit at every crossing, and every run "
                         "completed.")
    return "\n".join(out), misses, failures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the crossing table.")
    parser.add_argument("config", type=Path)
    parser.add_argument("run_dir", type=Path)
    parser.add_argument("output", type=Path)
    parser.add_argument("--rows", type=Path, default=Path("signoff/wordline.toml"))
    parser.add_argument("--root", type=Path, default=Path("."))
    args = parser.parse_args(argv)
    try:
        text, misses, failures = build(args.config, args.run_dir, args.rows, args.root)
    except CrossingError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 2
    args.output.write_text(text)
    for line in failures + misses:
        print(f"crossings: {line}")
    print(f"crossings: {len(misses)} misses, {len(failures)} failed runs, table in {args.output}")
    return 1 if misses or failures else 0


if __name__ == "__main__":
    sys.exit(main())
