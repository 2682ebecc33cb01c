# =============================================================================
# bench.py  Model bench: block runs, fit, and the transistor comparison
# =============================================================================

import argparse
import json
import os
import sys

from model import delay, energy, read
from model.row import standard_row
from wordline import decks
from wordline.figures import LISTED, FigureError, read_figures

LOAD_SMALL = 1e-12
LOAD_LARGE = 3e-12
BANK_ROWS  = 64
READ_TIME  = 200e-9

MODES = {
    "write": dict(top_level="{vpp}", bot_level="0", iso_level="{vpp}",
                  en_pos_on=1, park_pos_on=0, en_neg_on=0, park_neg_on=1),
    "read":  dict(top_level="{vrd}", bot_level="0", iso_level="{vpp}",
                  en_pos_on=1, park_pos_on=0, en_neg_on=0, park_neg_on=1),
    "erase": dict(top_level="0", bot_level="{vnn}", iso_level="{vnn}",
                  en_pos_on=0, park_pos_on=1, en_neg_on=1, park_neg_on=0),
}

# The leg of the bank switch that each work edge draws through. Every return
# edge goes to HVGND inside the row.
WORK_LEGS = {"write": "r_top_vpp_ohm", "read": "r_top_vrd_ohm", "erase": "r_bot_vnn_ohm"}

# The transistor case names the return edge "return"
EDGES = {"work": "work", "back": "return"}

SUPPLIES = ("rail", "vpp", "vnn", "vdd")

CHANGES = ("idle_write", "write_read", "read_write", "write_erase", "erase_read",
           "read_erase", "erase_idle", "idle_read", "read_idle", "idle_erase",
           "erase_write", "write_idle")

PULL_FIGURES = tuple(f"pull_{edge}_{size}_ns" for edge in EDGES for size in ("small", "large")) \
    + tuple(f"pull_edge_{edge}_{size}_ns" for edge in EDGES for size in ("small", "large")) \
    + tuple(f"pull_q_{supply}_{size}_pc" for supply in SUPPLIES for size in ("small", "large")) \
    + ("pull_level_error_mv",)
LEG_FIGURES = tuple(WORK_LEGS.values())
BANK_FIGURES = tuple(f"bank_{change}_pj" for change in CHANGES) \
    + tuple(f"bank_time_{change}_ns" for change in CHANGES) + ("bank_ready_low",)
NOISE_FIGURES = ("noise_qp_v", "noise_qn_v", "noise_wl_error_mv", "noise_total_v2")
TRANSISTOR_FIGURES = tuple(f"{mode}_{name}_ns" for mode in MODES for name in EDGES.values()) \
    + tuple(f"edge_{mode}_ns" for mode in MODES) + ("read_error_mv",)


class BenchError(Exception):
    pass


# ---------------------------------------------------------------- fits

def fit_pull(figures):
    """Turn-on time and resistance of both edges of one mode, with the
    intrinsic edges, from the pull run's two loads."""
    fitted = {}
    for edge in EDGES:
        turn_on, resistance = delay.lumped_fit(
            1e-9 * figures[f"pull_{edge}_small_ns"], 1e-9 * figures[f"pull_{edge}_large_ns"],
            LOAD_SMALL, LOAD_LARGE)
        intrinsic, edge_resistance = delay.edge_fit(
            1e-9 * figures[f"pull_edge_{edge}_small_ns"],
            1e-9 * figures[f"pull_edge_{edge}_large_ns"], LOAD_SMALL, LOAD_LARGE)
        fitted[edge] = {"turn_on_s": turn_on, "pull_ohm": resistance, "edge_s": intrinsic,
                        "edge_ohm": edge_resistance}
    fitted["level_error_v"] = 1e-3 * figures["pull_level_error_mv"]
    fitted["charges_c"] = {
        supply: (1e-12 * figures[f"pull_q_{supply}_small_pc"],
                 1e-12 * figures[f"pull_q_{supply}_large_pc"]) for supply in SUPPLIES}
    return fitted


def supply_levels(mode, corner):
    rail = {"write": corner["vpp"], "read": corner["vrd"], "erase": corner["vnn"]}[mode]
    return {"rail": rail, "vpp": corner["vpp"], "vnn": corner["vnn"], "vdd": corner["vdd"]}


# ---------------------------------------------------------------- predictions

def predict(parameters, corner, row, rows):
    """Delay, edge, energy per strobe and read error of every mode and edge
    of one row in a bank where rows switch together."""
    out = {}
    for mode in MODES:
        fitted = parameters["modes"][mode]
        for edge in EDGES:
            leg = parameters["legs_ohm"][mode] if edge == "work" else 0.0
            path = delay.path_resistance(fitted[edge]["pull_ohm"], leg, rows)
            out[f"{mode}_{edge}_path_ohm"] = path
            out[f"{mode}_{edge}_delay_s"] = delay.far_end_delay(
                fitted[edge]["turn_on_s"], path, row)
            out[f"{mode}_{edge}_edge_s"] = delay.far_end_edge(
                fitted[edge]["edge_s"],
                delay.path_resistance(fitted[edge]["edge_ohm"], leg, rows), row)
        charges = {supply: energy.charge_at(row.capacitance, LOAD_SMALL, LOAD_LARGE, *pair)
                   for supply, pair in fitted["charges_c"].items()}
        levels = supply_levels(mode, corner)
        out[f"{mode}_strobe_j"] = energy.strobe_energy(levels, charges)
        out[f"{mode}_strobe_row_j"] = energy.strobe_energy({"rail": levels["rail"]},
                                                           {"rail": charges["rail"]})
    work = parameters["modes"]["read"]["work"]
    path = out["read_work_path_ohm"]
    out["read_error_v"] = read.read_error(corner["vrd"], READ_TIME, work["turn_on_s"], path,
                                          row, parameters["modes"]["read"]["level_error_v"],
                                          work["pull_ohm"])
    for change, value in parameters["bank_change_j"].items():
        out[f"{change}_change_j"] = energy.change_energy(value, BANK_ROWS)
    return out


# ---------------------------------------------------------------- noise check

def noise_sources(path):
    """Integrated output noise of each source from the noise run's listing,
    in V^2, keyed by ngspice's name after onoise_total."""
    try:
        listed = read_figures(path, pattern=LISTED)
    except FigureError as error:
        raise BenchError(str(error)) from error
    sources = {name[len("onoise_total"):].lstrip("._"): value for name, value in listed.items()
               if name.startswith("onoise_total") and name != "onoise_total"}
    if not sources:
        raise BenchError(f"{path}: no noise source listed")
    return sources


def noise_check(sources):
    """Sums by source class. The MOS channels of MPW and the VRD leg and the
    poly resistors of the divider must each make noise; fully-on NMOS
    switches may read negative, and their sum is given apart."""
    totals = {"mpw": 0.0, "vrd_leg": 0.0, "poly": 0.0, "wire": 0.0, "negative": 0.0}
    for name, value in sources.items():
        base = name.lower()
        if any(base.endswith(part) for part in ("_thermal", "_1overf", ".id", ".rd", ".rs",
                                                 ".rg", "_flicker", ".igs", ".igd", ".igb")):
            continue
        if value < 0:
            totals["negative"] += value
        if "pfet" in base and base.startswith("m.xrow."):
            totals["mpw"] += max(value, 0.0)
        elif "xswitch.xtop_vrd" in base:
            totals["vrd_leg"] += value
        elif base.startswith("r.xbias."):
            totals["poly"] += value
        elif base.startswith("r.xload.rwire"):
            totals["wire"] += value
    for part in ("mpw", "vrd_leg", "poly", "wire"):
        if not totals[part] > 0:
            raise BenchError(f"noise of {part} is {totals[part]!r}, not positive")
    return totals


# ---------------------------------------------------------------- runs

def corner_from_environment():
    try:
        return {"name": os.environ["SIGNOFF_CORNER"], "vdd": float(os.environ["SIGNOFF_VDD"]),
                "temp": float(os.environ["SIGNOFF_TEMP"]), "vpp": float(os.environ["SIGNOFF_VPP"]),
                "vrd": float(os.environ["SIGNOFF_VRD"]), "vnn": float(os.environ["SIGNOFF_VNN"])}
    except (KeyError, ValueError) as error:
        raise BenchError(f"corner not set: {error}") from error


def path_runs(runner):
    """Pull paths of the drawn row and the bank legs."""
    parameters = {"modes": {}}
    pull = runner.lines("bench/model_pull.sp")
    for mode, values in MODES.items():
        figures = runner.run(decks.set_params(pull, values), f"pull_{mode}", PULL_FIGURES)
        parameters["modes"][mode] = fit_pull(figures)

    legs = runner.run(runner.lines("bench/rail_switch.sp", control=False), "legs", LEG_FIGURES)
    parameters["legs_ohm"] = {mode: legs[name] for mode, name in WORK_LEGS.items()}
    for mode, value in parameters["legs_ohm"].items():
        if not value > 0:
            raise BenchError(f"{mode} leg resistance {value!r} is not positive")
    return parameters


def path_report(parameters):
    """Each pull path with the row's share of its leg, and the worst."""
    lines, paths = [], {}
    for mode in MODES:
        for edge, name in EDGES.items():
            leg = parameters["legs_ohm"][mode] if edge == "work" else 0.0
            paths[f"{mode}_{name}"] = delay.path_resistance(
                parameters["modes"][mode][edge]["pull_ohm"], leg, BANK_ROWS)
    for case, value in paths.items():
        lines.append(f"path_{case}_ohm = {value:.1f}")
    lines.append(f"path_ohm = {max(paths.values()):.1f}")
    return lines


def block_runs(runner):
    """Parameters of the model from the block runs."""
    parameters = path_runs(runner)

    bank = runner.run(runner.lines("bench/model_bank.sp"), "bank", BANK_FIGURES)
    if bank["bank_ready_low"] != 0:
        raise BenchError(f"ready was low at {bank['bank_ready_low']:.0f} window ends of the bank run")
    parameters["bank_change_j"] = {change: 1e-12 * bank[f"bank_{change}_pj"] for change in CHANGES}
    parameters["change_time_s"] = {change: 1e-9 * bank[f"bank_time_{change}_ns"]
                                   for change in CHANGES}

    noise = runner.run(runner.lines("bench/model_noise.sp"), "noise", NOISE_FIGURES)
    if abs(noise["noise_qp_v"]) > 0.1 or abs(noise["noise_qn_v"]) > 0.1:
        raise BenchError("the noise run's operating point is not in read")
    parameters["noise_v2"] = noise["noise_total_v2"]
    parameters["noise_sources_v2"] = noise_check(
        noise_sources(os.path.join(runner.folder, "noise_sources.txt")))
    return parameters


def report(parameters, predicted, transistors, corner, row):
    lines, pairs = [], {}
    for mode in MODES:
        fitted = parameters["modes"][mode]
        for edge, name in EDGES.items():
            model_ns = 1e9 * predicted[f"{mode}_{edge}_delay_s"]
            measured = transistors[f"{mode}_{name}_ns"]
            pairs[f"{mode} {name}"] = (model_ns, measured)
            lines.append(f"{mode} {name}: model {model_ns:.2f} ns, transistors {measured:.2f} ns, "
                         f"error {delay.error_pct(model_ns, measured):.1f} %, "
                         f"turn-on {1e9 * fitted[edge]['turn_on_s']:.2f} ns, "
                         f"pull {fitted[edge]['pull_ohm']:.0f} Ohm, "
                         f"path {predicted[f'{mode}_{edge}_path_ohm']:.0f} Ohm")
        edge_ns = 1e9 * max(predicted[f"{mode}_work_edge_s"], predicted[f"{mode}_back_edge_s"])
        lines.append(f"{mode} edge: model {edge_ns:.2f} ns, transistors "
                     f"{transistors[f'edge_{mode}_ns']:.2f} ns")
    worst = delay.worst_error(pairs)
    lines.append(f"worst agreement: {worst[1]}, {worst[0]:.1f} %")
    lines.append(f"read error at 200 ns: model {1e3 * predicted['read_error_v']:.4f} mV, "
                 f"transistors {transistors['read_error_mv']:.4f} mV")

    far = row.capacitances[-1]
    sources = parameters["noise_sources_v2"]
    lines.append(f"read noise at the far end, an estimate from .noise (ngspice has no periodic "
                 f"noise analysis): {1e6 * parameters['noise_v2'] ** 0.5:.1f} uV rms; "
                 f"kT/C of the far section ({1e15 * far:.0f} fF) "
                 f"{1e6 * read.ktc_noise(far, corner['temp']):.1f} uV, of the whole row "
                 f"{1e6 * read.ktc_noise(row.capacitance, corner['temp']):.1f} uV")
    lines.append("noise by source: " + ", ".join(
        f"{name} {value:.3g} V2" for name, value in sources.items()))

    for mode in MODES:
        lines.append(f"{mode}_strobe_pj = {1e12 * predicted[f'{mode}_strobe_j']:.3f}")
    for change in CHANGES:
        lines.append(f"change_{change}_pj = {1e12 * predicted[f'{change}_change_j']:.3f}")
    lines.append(f"read_noise_uv = {1e6 * parameters['noise_v2'] ** 0.5:.2f}")
    lines.append(f"model_read_error_mv = {1e3 * predicted['read_error_v']:.5f}")
    lines.append(f"delay_error_pct = {worst[0]:.2f}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="model bench")
    parser.add_argument("--paths", action="store_true",
                        help="only the pull paths with the bank's share")
    args = parser.parse_args(argv)
    try:
        runner = decks.environment_runner()
    except decks.DeckError as error:
        print(f"model: {error}", file=sys.stderr)
        return 2
    try:
        corner = corner_from_environment()
        if args.paths:
            print("\n".join(path_report(path_runs(runner))))
            return 0
        parameters = block_runs(runner)
        row = standard_row()
        predicted = predict(parameters, corner, row, BANK_ROWS)
        transistors = runner.run(runner.lines("bench/edges.sp"), "transistors", TRANSISTOR_FIGURES)
        with open(os.path.join(runner.folder, "model.json"), "w") as handle:
            json.dump({"corner": corner, "parameters": parameters, "transistors": transistors},
                      handle, indent=1)
        print("\n".join(report(parameters, predicted, transistors, corner, row)))
    except (decks.DeckError, delay.FitError, BenchError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
