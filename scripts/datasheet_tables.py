# =============================================================================
# datasheet_tables.py  Datasheet tables from one sign-off run
# =============================================================================

import argparse
import csv
import json
import os
import re
import sys
import tomllib

# Run from the Makefile as a plain script, so the project root goes on the
# path for the shared figure reader.
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from wordline.figures import FigureError, read_figures

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
ITEM = re.compile(r"^(?P<value>\S+) (?P<unit>\S+) \((?P<limit>at (?:most|least) [^)]+)\) "
                  r"at (?P<where>[^;]+)")
EDGE = re.compile(r"^(?P<mode>write|read|erase) (?P<edge>work|return): model (?P<model>\S+) ns, "
                  r"transistors (?P<transistors>\S+) ns, error (?P<error>\S+) %, "
                  r"turn-on (?P<turn_on>\S+) ns, pull (?P<pull>\S+) Ohm, path (?P<path>\S+) Ohm$",
                  re.MULTILINE)
PASSIVE = re.compile(r"^passive: (?P<name>\S+) (?P<kind>\S+) (?P<value>\S+) V at .* rating "
                     r"(?P<rating>\S+) V$", re.MULTILINE)
CLASS = re.compile(r"^class (?P<kind>\S+) (?P<what>gate-source|drain-source): (?P<device>\S+) "
                   r"(?P<value>\S+) V at .* rating (?P<rating>\S+) V, margin (?P<margin>\S+) V$",
                   re.MULTILINE)

# Where each row's figure comes from. The drawn driver is extracted in every
# macro bench; the bank parts and the leaf block benches are schematics.
SOURCES = {
    "bias_current": "schematic", "vrd_first": "schematic",
    "bank_share": "schematic", "bank_settled": "schematic",
    "model_delay": "model against extracted", "pull_path": "model fit to extracted",
    "sequencer_bench": "RTL (Icarus)", "sequencer_reset": "RTL (Icarus)",
    "flow_setup": "routed (OpenROAD)", "flow_hold": "routed (OpenROAD)",
    "flow_violations": "routed (OpenROAD)", "driver_delay": "extracted driver alone",
}


class TableError(Exception):
    pass


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise TableError(f"cannot read {path}: {error}") from error


def figures(path, names):
    try:
        return read_figures(path, names)
    except FigureError as error:
        raise TableError(str(error)) from error


def list_table(intro, header, rows, widths=None):
    lines = [intro, "", ".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines.extend(f"     - {cell}" for cell in row[1:])
    return lines + [""]


# ---------------------------------------------------------------- electrical

def rows_of(config_path):
    with open(config_path, "rb") as handle:
        config = tomllib.load(handle)
    rows = rows_of(config["include"]) if "include" in config else []
    return rows + config.get("spec", [])


def source(name):
    if name in SOURCES:
        return SOURCES[name]
    if name.startswith(("shifter_pos", "shifter_neg")):
        return "schematic"
    return "extracted driver, schematic bank"


def stretch_figure(name, folder):
    path = os.path.join(folder, "spec", "values.csv")
    with open(path) as handle:
        values = [row for row in csv.DictReader(handle) if row["row"] == name]
    if not values:
        raise TableError(f"{path} has no value of {name}")
    worst = max(values, key=lambda row: float(row["value"]))
    return worst["value"], worst["where"]


def electrical(configs, run):
    rows = []
    for config, folder in configs:
        report = json.loads(read(os.path.join(folder, "report.json")))
        items = {item["name"]: item for item in report["checks"]["spec"]["items"]}
        for row in rows_of(config):
            name = row["name"]
            limit = (f"at most {row['max']} {row['unit']}" if "max" in row
                     else f"at least {row['min']} {row['unit']}")
            if row.get("stretch"):
                value, where = stretch_figure(name, folder)
                rows.append([name, limit, f"{float(value):.4g} {row['unit']}", where,
                             source(name), "stretch, printed only"])
                continue
            if name not in items:
                raise TableError(f"{folder} has no row {name}")
            item = items[name]
            match = ITEM.match(item["text"])
            figure = f"{match['value']} {match['unit']}" if match else "not measured"
            where = match["where"].strip() if match else item["text"]
            status = {"pass": "met", "fail": "missed"}.get(item["status"], item["status"])
            rows.append([name, limit, figure, where, source(name), status])
    return list_table(f"The rows are given in the table below, from {run}.",
                      ["Row", "Limit", "Figure", "Corner", "Source", "Status"], rows,
                      (20, 14, 16, 16, 20, 14))


# ---------------------------------------------------------------- model

def model(folder, run):
    rows, summary = [], []
    for corner in CORNERS:
        path = os.path.join(folder, "spec", "model", corner, "command.log")
        text = read(path)
        edges = list(EDGE.finditer(text))
        if len(edges) != 6:
            raise TableError(f"{path} gives {len(edges)} of the 6 edges")
        for edge in edges:
            rows.append([corner, f"{edge['mode']} {edge['edge']}", edge["turn_on"], edge["pull"],
                         edge["path"], edge["model"], edge["transistors"], edge["error"]])
        values = figures(path, ["delay_error_pct", "read_noise_uv", "model_read_error_mv"])
        summary.append([corner, f"{values['delay_error_pct']:.2f} %",
                        f"{values['model_read_error_mv'] * 1000:.1f} uV",
                        f"{values['read_noise_uv']:.1f} uV"])
    lines = list_table(
        f"The fitted parameters and each edge's delay at 2 pF with 64 rows switching are "
        f"given in the table below, from {run}. Times are in ns and resistances in Ohm.",
        ["Corner", "Edge", "t_on", "R_pull", "R_path", "Model", "Transistors", "Error (%)"],
        rows)
    return lines + list_table(
        "The agreement and the read figures at each corner are given in the table below. "
        "The read noise is an estimate from .noise.",
        ["Corner", "Worst agreement", "Read error at 200 ns, model", "Read noise, far end"],
        summary)


def energy(folder, run):
    strobe = []
    changes = {}
    for corner in CORNERS:
        path = os.path.join(folder, "spec", "model", corner, "command.log")
        values = figures(path, [f"{mode}_strobe_pj" for mode in ("write", "read", "erase")])
        strobe.append([corner] + [f"{values[f'{mode}_strobe_pj']:.1f}"
                                  for mode in ("write", "read", "erase")])
        changes[corner] = {name[len("change_"):-len("_pj")]: value
                           for name, value in values.items() if name.startswith("change_")}
    saved = json.loads(read(os.path.join(folder, "spec", "model", "tt", "model.json")))
    times = saved["parameters"]["change_time_s"]
    change_rows = []
    for change in times:
        change_rows.append([change.replace("_", " to "), f"{times[change] * 1e6:.2f}"]
                           + [f"{changes[corner][change]:.1f}" for corner in CORNERS])
    return (list_table(f"The energy of one row per strobe cycle (work edge and return) at "
                       f"2 pF is given in the table below, in pJ, from {run}.",
                       ["Corner", "Write", "Read", "Erase"], strobe)
            + list_table("Each mode change's time from request to ready and each row's share "
                         "of the bank's energy over the change (a 64th) are given in the "
                         "table below, energies in pJ. The energies count the bank parts, "
                         "the rows' output stages and the shifters of one row only. They "
                         "leave out the other 63 rows' shifters and so understate each row's "
                         "share, most for changes into or out of erase.",
                         ["Change", "Time (us)"] + list(CORNERS), change_rows))


# ---------------------------------------------------------------- rails and bank

def rails(folder, run):
    rows = []
    for corner in CORNERS:
        path = os.path.join(folder, "spec", "rails", corner, "run.log")
        names = ["vpp_write_peak_ma", "vpp_write_avg_ua", "vrd_read_peak_ma", "vrd_read_avg_ua",
                 "vnn_erase_peak_ma", "vnn_erase_avg_ua", "delay_max_ns", "vpp_write_droop_mv",
                 "vrd_read_droop_mv", "vnn_erase_droop_mv"]
        values = figures(path, names)
        rows.append([corner,
                     f"{values['vpp_write_peak_ma']:.1f} / {values['vpp_write_avg_ua']:.0f}",
                     f"{values['vrd_read_peak_ma']:.1f} / {values['vrd_read_avg_ua']:.0f}",
                     f"{values['vnn_erase_peak_ma']:.1f} / {abs(values['vnn_erase_avg_ua']):.0f}",
                     f"{values['vpp_write_droop_mv']:.1f} / {values['vrd_read_droop_mv']:.1f}"
                     f" / {values['vnn_erase_droop_mv']:.1f}",
                     f"{values['delay_max_ns']:.2f}"])
    return list_table(
        f"Each rail's peak current (mA) and its average over one 1 us strobe period (uA), with "
        f"all 64 rows on the strobe in its own mode, the droop at each rail pin (mV) and the "
        f"slowest delay (ns) through the stated supply path are given in the table below, "
        f"from {run}.",
        ["Corner", "VPP, write", "VRD, read", "VNN, erase", "Pin droop VPP / VRD / VNN",
         "Delay"], rows)


def typical_runs(runs):
    """The bench's typical runs at 27 and 85 C, by temperature."""
    try:
        names = sorted(os.listdir(runs))
    except OSError as error:
        raise TableError(f"cannot list {runs}: {error}") from error
    temperatures = {}
    for name in names:
        match = re.fullmatch(r"tt(?:_temp_(\d+)(?:\.0)?)?", name)
        if match:
            temperatures[int(match.group(1) or 27)] = os.path.join(runs, name)
    if not {27, 85} <= set(temperatures):
        raise TableError(f"{runs} holds {names}, not a run at 27 and one at 85 C")
    return temperatures


def bank(folder, run):
    rows = []
    modes = ("idle", "write", "read", "erase")
    leakage = typical_runs(os.path.join(folder, "spec", "bank_leakage"))
    static = typical_runs(os.path.join(folder, "spec", "static"))
    for temperature in (27, 85):
        values = figures(os.path.join(leakage[temperature], "post.log"),
                         [f"bank_{mode}_nw" for mode in modes] + ["bank_share_nw"])
        driver = figures(os.path.join(static[temperature], "post.log"), ["power_nw"])
        rows.append([f"{temperature} C"] + [f"{values[f'bank_{mode}_nw']:.2f}" for mode in modes]
                    + [f"{values['bank_share_nw']:.3f}", f"{driver['power_nw']:.2f}"])
    return list_table(
        f"The bank's own leakage in each settled mode and its share per row (a 64th of the "
        f"worst mode) are given in the table below beside the driver's own static power (its "
        f"worst state), in nW, at tt, from {run}.",
        ["Temperature", "Idle", "Write", "Read", "Erase", "Share per row", "Driver"], rows)


# ---------------------------------------------------------------- passives and classes

def group(name):
    """Instances that differ only in a trailing number share one line."""
    return re.sub(r"\d+$", "*", name)


def passives(folder, run):
    worst, classes = {}, {}
    for corner in CORNERS:
        text = read(os.path.join(folder, "spec", "stress", corner, "command.log"))
        found = list(PASSIVE.finditer(text))
        if not found:
            raise TableError(f"the stress run at {corner} lists no rated passive")
        for item in found:
            key = (group(item["name"]), item["kind"])
            value = float(item["value"])
            if key not in worst or value > worst[key][0]:
                worst[key] = (value, float(item["rating"]), corner)
        for item in CLASS.finditer(text):
            key = (item["kind"], item["what"])
            value = float(item["value"])
            if key not in classes or value > classes[key][0]:
                classes[key] = (value, float(item["rating"]), corner, item["device"])
    rows = [[name, kind, f"{value:.3f}", f"{rating:g}", f"{rating - value:.3f}", corner]
            for (name, kind), (value, rating, corner) in
            sorted(worst.items(), key=lambda entry: entry[1][0] - entry[1][1], reverse=True)]
    class_rows = [[kind, what, device, f"{value:.3f}", f"{rating:g}", f"{rating - value:.3f}",
                   corner]
                  for (kind, what), (value, rating, corner, device) in sorted(classes.items())]
    return (list_table(
        f"The largest voltage across each capacitor and resistor of the macro over every mode "
        f"change and power-up order is given in the table below beside the kit's rating, "
        f"worst corner first by margin, from {run}. Instances that differ only in a trailing "
        f"number share a line.",
        ["Instance", "Type", "Peak (V)", "Rating (V)", "Margin (V)", "Corner"], rows)
        + list_table(
        "The largest gate-source and drain-source voltage of each device class is given in "
        "the table below beside its rating.",
        ["Class", "Voltage", "Device", "Peak (V)", "Rating (V)", "Margin (V)", "Corner"],
        class_rows))


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet tables from one sign-off run")
    parser.add_argument("folder", help="the run's build/signoff folder")
    parser.add_argument("output", help="folder for the tables")
    parser.add_argument("--run", required=True)
    args = parser.parse_args(argv)
    macro = os.path.join(args.folder, "wordline")
    configs = [("signoff/wordline.toml", macro),
               ("signoff/driver.toml", os.path.join(args.folder, "driver"))]
    try:
        tables = {"electrical": electrical(configs, args.run), "model": model(macro, args.run),
                  "energy": energy(macro, args.run), "rails": rails(macro, args.run),
                  "bank": bank(macro, args.run), "passives": passives(macro, args.run)}
    except (TableError, KeyError, ValueError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet_tables: {error}", file=sys.stderr)
        return 1
    os.makedirs(args.output, exist_ok=True)
    for name, lines in tables.items():
        with open(os.path.join(args.output, f"{name}.rst"), "w") as handle:
            handle.write(f".. Generated by scripts/datasheet_tables.py from {args.run}.\n\n")
            handle.write("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
