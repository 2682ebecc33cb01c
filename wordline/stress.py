# =============================================================================
# stress.py  Device voltage stress over replayed bench transients
# =============================================================================

import argparse
import os
import re
import subprocess
import sys
from dataclasses import dataclass

import numpy as np

from wordline import netlist, rawfile

FIGURES = (
    ("vgs", "gate-source"),
    ("vds", "drain-source"),
    ("vgd", "gate-drain"),
    ("vbs", "body-source"),
)


# ngspice goes on after some failures, such as a d_cosim model whose file is
# missing, so the log is read for them as well as the exit status.
FAILURE = re.compile(r"^\s*error|unable to open|could not find|simulation interrupted",
                     re.MULTILINE | re.IGNORECASE)


class StressError(Exception):
    pass


@dataclass
class Worst:
    value: float
    device: str
    time: float
    run: str


# ---------------------------------------------------------------- measurement

def device_stress(kind, drain, gate, source, body):
    """Largest |Vgs|, |Vds|, |Vgd| and |Vbs| over time, each with its index.

    The physical source is the lower diffusion of an NMOS and the higher of a
    PMOS, so the figures do not depend on how the netlist names the terminals.
    """
    if kind == "n":
        physical_source = np.minimum(drain, source)
        physical_drain = np.maximum(drain, source)
    elif kind == "p":
        physical_source = np.maximum(drain, source)
        physical_drain = np.minimum(drain, source)
    else:
        raise StressError(f"unknown device kind {kind!r}")
    traces = {
        "vgs": np.abs(gate - physical_source),
        "vds": np.abs(drain - source),
        "vgd": np.abs(gate - physical_drain),
        "vbs": np.abs(body - physical_source),
    }
    return {name: (float(trace.max()), int(trace.argmax())) for name, trace in traces.items()}


def voltage(waves, net):
    if net in netlist.GLOBAL_NETS:
        return np.zeros_like(waves["time"])
    for key in (f"v({net})", net):
        if key in waves:
            return waves[key]
    raise StressError(f"net {net} is not in the simulation output")


def worst_of(devices, waves, run, worst=None):
    """Update and return the worst figure of each kind over the devices."""
    if not devices:
        raise StressError("no MOS device to judge")
    if "time" not in waves or len(waves["time"]) < 2:
        raise StressError("the simulation output has no time axis")
    worst = dict(worst or {})
    for device in devices:
        figures = device_stress(device.kind, voltage(waves, device.drain),
                                voltage(waves, device.gate), voltage(waves, device.source),
                                voltage(waves, device.body))
        for name, (value, index) in figures.items():
            if name not in worst or value > worst[name].value:
                worst[name] = Worst(value, device.name, float(waves["time"][index]), run)
    return worst


# ---------------------------------------------------------------- replay decks

def replay_deck(bench_deck, header, cells, root, pdk_root):
    """A bench deck with the sign-off header and cells, its includes inlined
    and no control block."""
    lines = netlist.expand(bench_deck, root, (pdk_root,))
    body, in_control = [], False
    for line in lines[1:]:
        word = line.strip().split()[0].lower() if line.strip() else ""
        if word == ".control":
            in_control = True
        if not in_control and word != ".end":
            body.append(line)
        if word == ".endc":
            in_control = False
    return [f"* replay of {os.path.basename(bench_deck)} for device stress",
            f".include {header}", f".include {cells}"] + body


def run_replay(bench_deck, header, cells, folder, root, pdk_root):
    name = os.path.splitext(os.path.basename(bench_deck))[0]
    lines = replay_deck(bench_deck, header, cells, root, pdk_root)
    deck_path = os.path.join(folder, f"stress_{name}.sp")
    raw_path = os.path.join(folder, f"stress_{name}.raw")

    with open(deck_path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    subcircuits, top = netlist.read(deck_path, skip_prefixes=(pdk_root,))
    devices = netlist.flatten(subcircuits, top)
    nets = sorted({n for d in devices for n in (d.drain, d.gate, d.source, d.body)}
                  - netlist.GLOBAL_NETS)

    control = [".control", "set filetype=binary", "save " + " ".join(f"v({n})" for n in nets),
               "run", f"write {raw_path}", ".endc", ".end"]
    with open(deck_path, "a") as handle:
        handle.write("\n".join(control) + "\n")

    log_path = os.path.join(folder, f"stress_{name}.log")
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck_path], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
    with open(log_path) as log:
        text = log.read()
    if result.returncode != 0 or FAILURE.search(text):
        raise StressError(f"ngspice failed on {deck_path}; see {log_path}")
    waves = rawfile.read(raw_path)
    os.remove(raw_path)
    return name, devices, waves


# ---------------------------------------------------------------- command

def main(argv=None):
    parser = argparse.ArgumentParser(description="device stress over bench transients")
    parser.add_argument("decks", nargs="+", help="bench decks to replay")
    args = parser.parse_args(argv)

    try:
        header = os.environ["SIGNOFF_HEADER"]
        cells = os.environ["SIGNOFF_NETLIST"]
        folder = os.environ["SIGNOFF_DIR"]
    except KeyError as error:
        print(f"stress: {error.args[0]} is not set", file=sys.stderr)
        return 2
    root = os.getcwd()
    pdk_root = os.environ.get("PDK_ROOT", "")

    worst = {}
    try:
        for deck in args.decks:
            run, devices, waves = run_replay(os.path.abspath(deck), header, cells, folder,
                                             root, pdk_root)
            print(f"{run}: {len(devices)} devices over {waves['time'][-1] * 1e6:.1f} us")
            worst = worst_of(devices, waves, run, worst)
    except (StressError, netlist.NetlistError, rawfile.RawError) as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1

    for name, words in FIGURES:
        item = worst[name]
        print(f"worst {words}: {item.device} {item.value:.3f} V at "
              f"{item.time * 1e6:.3f} us of {item.run}")
    for name, _ in FIGURES:
        print(f"{name}_max_v = {worst[name].value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
