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


SUBSTRATE = "0"


class StressError(Exception):
    pass


@dataclass
class Worst:
    value: float
    device: str
    time: float
    run: str


@dataclass
class Junction:
    name: str
    anode: str      # p side
    cathode: str    # n side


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


# ---------------------------------------------------------------- junctions

def junctions(devices, diodes):
    """Every junction of the devices and wells, one per pair of nets.

    An NMOS diffusion is the cathode against its body, a PMOS diffusion the
    anode against its n-well. Each n-well (every PMOS body and every ps2dn
    cathode) is also a cathode against the substrate, and each isolated p-well
    an anode against its deep n-well.
    """
    found = {}

    def add(name, anode, cathode):
        found.setdefault((anode, cathode), Junction(name, anode, cathode))

    wells = {}
    for device in devices:
        for terminal in ("drain", "source"):
            diffusion = getattr(device, terminal)
            if device.kind == "n":
                add(f"{device.name} {terminal} to p-body", device.body, diffusion)
            elif device.kind == "p":
                add(f"{device.name} {terminal} to n-well", diffusion, device.body)
            else:
                raise StressError(f"unknown device kind {device.kind!r}")
        if device.kind == "p":
            wells.setdefault(device.body, device.name)
    for diode in diodes:
        if diode.kind == "pw2dn":
            add(f"{diode.name} p-well to deep n-well", diode.anode, diode.cathode)
        elif diode.kind == "ps2dn":
            wells.setdefault(diode.cathode, diode.name)
        else:
            raise StressError(f"unknown diode kind {diode.kind!r}")
    for well, owner in wells.items():
        add(f"n-well {well} of {owner} to substrate", SUBSTRATE, well)
    return list(found.values())


def junction_peaks(items, waves, run, peaks=None):
    """Largest forward bias (anode over cathode) of each junction over time,
    kept over runs by junction name."""
    if not items:
        raise StressError("no junction to judge")
    if "time" not in waves or len(waves["time"]) < 2:
        raise StressError("the simulation output has no time axis")
    peaks = dict(peaks or {})
    for junction in items:
        forward = voltage(waves, junction.anode) - voltage(waves, junction.cathode)
        index = int(forward.argmax())
        value = float(forward[index])
        if junction.name not in peaks or value > peaks[junction.name].value:
            peaks[junction.name] = Worst(value, junction.name, float(waves["time"][index]), run)
    return peaks


def ranked(peaks):
    """Junction peaks, most forward first."""
    return sorted(peaks.values(), key=lambda item: item.value, reverse=True)


def extremes(waves, net, run, peaks=None):
    """Highest and lowest value of a net, each with its time and run."""
    trace = voltage(waves, net)
    high, low = int(trace.argmax()), int(trace.argmin())
    peaks = dict(peaks or {})
    if "max" not in peaks or trace[high] > peaks["max"].value:
        peaks["max"] = Worst(float(trace[high]), net, float(waves["time"][high]), run)
    if "min" not in peaks or trace[low] < peaks["min"].value:
        peaks["min"] = Worst(float(trace[low]), net, float(waves["time"][low]), run)
    return peaks


# ---------------------------------------------------------------- replay decks

def subcircuit_names(path):
    """Names of the subcircuits that a netlist file defines."""
    names = set()
    for line in netlist.logical_lines(netlist.read_text(path)):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1:
            names.add(words[1].lower())
    return names


def replay_deck(bench_deck, header, cells, root, pdk_root, cell_names=(), control=False):
    """A bench deck with the sign-off header and cells, its includes inlined
    and its control block only if asked for.

    The deck's own copies of the cells are dropped, as sign-off drops them
    from a plain deck, because a drawn cell's extracted netlist replaces its
    schematic and ngspice would keep only one of two definitions.
    """
    lines = netlist.expand(bench_deck, root, (pdk_root,))
    body, in_control, dropping = [], False, False
    for line in lines[1:]:
        words = line.strip().split()
        word = words[0].lower() if words else ""
        if dropping:
            dropping = word != ".ends"
            continue
        if word == ".subckt" and len(words) > 1 and words[1].lower() in cell_names:
            dropping = True
            continue
        if word == ".control" and not control:
            in_control = True
        if not in_control and word != ".end":
            body.append(line)
        if word == ".endc":
            in_control = False
    return [f"* replay of {os.path.basename(bench_deck)}",
            f".include {header}", f".include {cells}"] + body


def run_replay(bench_deck, header, cells, folder, root, pdk_root, probes=()):
    name = os.path.splitext(os.path.basename(bench_deck))[0]
    lines = replay_deck(bench_deck, header, cells, root, pdk_root, subcircuit_names(cells))
    deck_path = os.path.join(folder, f"stress_{name}.sp")
    raw_path = os.path.join(folder, f"stress_{name}.raw")

    with open(deck_path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    subcircuits, top = netlist.read(deck_path, skip_prefixes=(pdk_root,))
    devices = netlist.flatten(subcircuits, top)
    diodes = netlist.well_diodes(subcircuits, top)
    nets = sorted(({n for d in devices for n in (d.drain, d.gate, d.source, d.body)}
                   | {n for d in diodes for n in (d.anode, d.cathode)} | set(probes))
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
    return name, devices, diodes, waves


# ---------------------------------------------------------------- command

def main(argv=None):
    parser = argparse.ArgumentParser(description="device stress over bench transients")
    parser.add_argument("decks", nargs="+", help="bench decks to replay")
    parser.add_argument("--peak", action="append", default=[], metavar="NET",
                        help="also print the highest and lowest value of a top-level net")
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

    probes = [net.lower() for net in args.peak]
    worst, forward, peaks = {}, {}, {net: None for net in probes}
    try:
        for deck in args.decks:
            run, devices, diodes, waves = run_replay(os.path.abspath(deck), header, cells,
                                                     folder, root, pdk_root, probes)
            items = junctions(devices, diodes)
            print(f"{run}: {len(devices)} devices, {len(diodes)} well diodes, "
                  f"{len(items)} junctions over {waves['time'][-1] * 1e6:.1f} us")
            worst = worst_of(devices, waves, run, worst)
            forward = junction_peaks(items, waves, run, forward)
            for net in probes:
                peaks[net] = extremes(waves, net, run, peaks[net])
    except (StressError, netlist.NetlistError, rawfile.RawError) as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1

    print("\n".join(report(worst, ranked(forward), peaks)))
    return 0


def report(worst, junctions_ranked, peaks, listed=8):
    """The printed lines: each worst with where and when, the most forward
    junctions, then the figures."""
    lines = []
    for name, words in FIGURES:
        item = worst[name]
        lines.append(f"worst {words}: {item.device} {item.value:.3f} V at "
                     f"{item.time * 1e6:.3f} us of {item.run}")
    junction = junctions_ranked[0]
    for item in junctions_ranked[:listed]:
        lines.append(f"junction: {item.device} {item.value:.3f} V forward at "
                     f"{item.time * 1e6:.3f} us of {item.run}")
    for net, ends in peaks.items():
        for end, words in (("max", "highest"), ("min", "lowest")):
            item = ends[end]
            lines.append(f"{net} {words}: {item.value:.3f} V at {item.time * 1e6:.3f} us "
                         f"of {item.run}")
    for name, _ in FIGURES:
        lines.append(f"{name}_max_v = {worst[name].value:.4f}")
    lines.append(f"junction_forward_v = {junction.value:.4f}")
    for net, ends in peaks.items():
        for end in ("max", "min"):
            lines.append(f"{net}_{end}_v = {ends[end].value:.4f}")
    return lines


if __name__ == "__main__":
    sys.exit(main())
