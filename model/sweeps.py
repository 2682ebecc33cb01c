# =============================================================================
# sweeps.py  Datasheet sweeps: delay against load and rows switching
# =============================================================================

import argparse
import json
import os
import sys
from concurrent.futures import ThreadPoolExecutor

from model import bench, delay
from model.row import standard_row
from wordline import decks

LOADS_PF = (0.5, 1.0, 2.0, 4.0)
ROWS = (1, 8, 64)


def variant(lines, rows, scale):
    """The edges case with every row's capacitance scaled and only `rows`
    of the 64 on the strobe. The others are the bank's idle rows."""
    lines = decks.set_params(lines, {"row_scale": scale, "bank_rows": rows - 1})
    if rows == 1:
        lines = decks.drop_instances(lines, ["xbank"])
    if rows < 64:
        control = next((number for number, line in enumerate(lines)
                        if line.strip().lower() == ".control"), len(lines))
        idle = ("xidle en_pos park_pos en_neg park_neg VDD VPP VNN VMID VTOP VBOT VISO 0 "
                f"idle_rows rows={64 - rows} scale={scale}")
        lines = lines[:control] + [idle] + lines[control:]
    return lines


def cases():
    """(name, rows, load in pF) of every transistor run."""
    found = [(f"load_{str(load).replace('.', 'p')}pf", 64, load) for load in LOADS_PF]
    found += [(f"rows_{rows}", rows, 2.0) for rows in ROWS if rows != 64]
    return found


def model_delays(parameters, rows, scale):
    row = standard_row(scale)
    out = {}
    for mode in bench.MODES:
        fitted = parameters["modes"][mode]
        for edge, name in bench.EDGES.items():
            leg = parameters["legs_ohm"][mode] if edge == "work" else 0.0
            path = delay.path_resistance(fitted[edge]["pull_ohm"], leg, rows)
            out[f"{mode}_{name}_ns"] = 1e9 * delay.far_end_delay(fitted[edge]["turn_on_s"],
                                                                 path, row)
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description="delay sweeps for the datasheet")
    parser.add_argument("--jobs", type=int, default=3)
    args = parser.parse_args(argv)
    try:
        runner = decks.environment_runner()
    except decks.DeckError as error:
        print(f"sweeps: {error}", file=sys.stderr)
        return 2
    try:
        corner = bench.corner_from_environment()
        parameters = bench.block_runs(runner)
        edges = runner.lines("bench/edges.sp")
        expected = [f"{mode}_{name}_ns" for mode in bench.MODES for name in bench.EDGES.values()]

        def transistor(case):
            name, rows, load = case
            return runner.run(variant(edges, rows, load / 2.0), name, expected)

        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            measured = list(pool.map(transistor, cases()))
        results = []
        for (name, rows, load), figures in zip(cases(), measured):
            model = model_delays(parameters, rows, load / 2.0)
            results.append({"case": name, "rows": rows, "load_pf": load,
                            "model_ns": model,
                            "transistors_ns": {key: figures[key] for key in expected}})
            worst = max(expected, key=lambda key: figures[key])
            print(f"{name}: rows {rows}, {load} pF, slowest {worst}")
            print(f"{name}_transistors_ns = {figures[worst]:.3f}")
            print(f"{name}_model_ns = {model[worst]:.3f}")
        with open(os.path.join(runner.folder, "sweeps.json"), "w") as handle:
            json.dump({"corner": corner, "parameters": parameters, "cases": results},
                      handle, indent=1)
    except (decks.DeckError, delay.FitError, bench.BenchError, ValueError) as error:
        print(f"sweeps: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
