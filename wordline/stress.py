# =============================================================================
# stress.py  Device voltage stress over replayed bench transients
# =============================================================================

import argparse
import os
import sys
from dataclasses import dataclass

import numpy as np

from wordline import decks, netlist, rawfile

FIGURES = (
    ("vgs", "gate-source"),
    ("vds", "drain-source"),
    ("vgd", "gate-drain"),
    ("vbs", "body-source"),
)


SUBSTRATE = "0"

# Bench models, whose capacitors and resistors are not the macro's
BENCH_MODELS = ("row_load", "bank")
KIT_PREFIX = "sky130_fd_pr__"


# Passive ratings, by device type or its prefix. The kit states each as the
# range of |V| across the terminals where its SPICE model is valid:
# SkyWater SKY130 PDK documentation, Device Details, "MiM Capacitor" and
# "P- poly precision resistors", section Spice Model Information.
PASSIVE_RATINGS = {
    "cap_mim_m3_1": 5.0,
    "cap_mim_m3_2": 5.0,
    "res_xhigh_po": 5.0,
}

# Gate-source and drain-source ratings by device class. The g5v0d10v5 pair is
# the specification's. The 1.8 V classes take the range where the kit's model
# is valid: SkyWater SKY130 PDK documentation, Device Details, "1.8V NMOS FET",
# "1.8V PMOS FET" and "1.8V high-VT PMOS FET", section Spice Model Information.
CLASS_RATINGS = {
    "nfet_g5v0d10v5": (5.5, 10.5),
    "pfet_g5v0d10v5": (5.5, 10.5),
    "nfet_01v8":      (1.95, 1.95),
    "pfet_01v8":      (1.95, 1.95),
    "pfet_01v8_hvt":  (1.95, 1.95),
}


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
    """Peaks, highest first."""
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


# ---------------------------------------------------------------- device classes

def device_class(model):
    return model[len(KIT_PREFIX):] if model.startswith(KIT_PREFIX) else model


def class_worst(devices, waves, run, worst=None):
    """The worst figures of each device class, kept over runs by class."""
    if not devices:
        raise StressError("no MOS device to judge")
    groups = {}
    for device in devices:
        groups.setdefault(device_class(device.model), []).append(device)
    worst = dict(worst or {})
    for name, members in groups.items():
        worst[name] = worst_of(members, waves, run, worst.get(name))
    return worst


# ---------------------------------------------------------------- passives

def rating(table, kind):
    """The rating of a device type, by its name or the longest prefix listed."""
    matches = [key for key in table if kind == key or kind.startswith(key + "_")]
    return table[max(matches, key=len)] if matches else None


def passive_peaks(items, waves, run, peaks=None):
    """Largest |V| across each passive over time, kept over runs by name."""
    if not items:
        raise StressError("no capacitor or resistor to judge")
    if "time" not in waves or len(waves["time"]) < 2:
        raise StressError("the simulation output has no time axis")
    peaks = dict(peaks or {})
    for item in items:
        across = np.abs(voltage(waves, item.plus) - voltage(waves, item.minus))
        index = int(across.argmax())
        value = float(across[index])
        if item.name not in peaks or value > peaks[item.name].value:
            peaks[item.name] = Worst(value, item.name, float(waves["time"][index]), run)
    return peaks


def by_kind(peaks, kinds):
    """The worst peak of each passive type."""
    worst = {}
    for item in peaks.values():
        kind = kinds[item.device]
        if kind not in worst or item.value > worst[kind].value:
            worst[kind] = item
    return worst


# ---------------------------------------------------------------- runs

# Sign-off leaves a plain deck's run in its folder as run.sp, and a block
# bench writes its waveforms beside it for the post step.
RUN_DECK = "run.sp"
BLOCK_RAW = "block.raw"


def run_replay(runner, bench_deck, probes=()):
    """Replay a bench deck with every net of its devices, diodes and
    passives saved, and return what the run holds with its waveforms."""
    name = os.path.splitext(os.path.basename(bench_deck))[0]
    lines = runner.lines(bench_deck, control=False)
    deck_path = runner.write(f"stress_{name}", lines)
    raw_path = os.path.join(runner.folder, f"stress_{name}.raw")

    subcircuits, top = netlist.read(deck_path, skip_prefixes=(runner.pdk_root,))
    devices = netlist.flatten(subcircuits, top)
    diodes = netlist.well_diodes(subcircuits, top)
    passives, left_out = netlist.passives(subcircuits, top, BENCH_MODELS)
    nets = sorted(({n for d in devices for n in (d.drain, d.gate, d.source, d.body)}
                   | {n for d in diodes for n in (d.anode, d.cathode)}
                   | {n for p in passives for n in (p.plus, p.minus)} | set(probes))
                  - netlist.GLOBAL_NETS)

    control = [".control", "set filetype=binary", "save " + " ".join(f"v({n})" for n in nets),
               "run", f"write {raw_path}", ".endc", ".end"]
    runner.write(f"stress_{name}", lines + control)
    runner.simulate(f"stress_{name}")
    waves = rawfile.read(raw_path)
    os.remove(raw_path)
    return name, devices, diodes, passives, left_out, waves


def block_run(folder, block, pdk_root):
    """The devices, diodes and passives of every instance of a block in the
    bench run of folder, with the waveforms that the run wrote."""
    subcircuits, top = netlist.read(os.path.join(folder, RUN_DECK), skip_prefixes=(pdk_root,))
    devices = netlist.flatten(subcircuits, top, block)
    diodes = netlist.well_diodes(subcircuits, top, block)
    passives, left_out = netlist.passives(subcircuits, top, BENCH_MODELS, block)
    raw_path = os.path.join(folder, BLOCK_RAW)
    waves = rawfile.read(raw_path)
    os.remove(raw_path)
    return block, devices, diodes, passives, left_out, waves


# ---------------------------------------------------------------- command

def main(argv=None):
    parser = argparse.ArgumentParser(description="device stress over bench transients")
    parser.add_argument("decks", nargs="*", help="bench decks to replay")
    parser.add_argument("--peak", action="append", default=[], metavar="NET",
                        help="also print the highest and lowest value of a top-level net")
    parser.add_argument("--block", metavar="CELL",
                        help="as a bench's post step, judge every instance of CELL in the "
                             "run that sign-off has just made, in place of a replay")
    args = parser.parse_args(argv)
    if bool(args.decks) == bool(args.block):
        parser.error("give either bench decks to replay or --block")

    try:
        if args.block:
            folder = os.environ["SIGNOFF_DIR"]
        else:
            runner = decks.environment_runner()
    except KeyError as error:
        print(f"stress: {error.args[0]} is not set", file=sys.stderr)
        return 2
    except decks.DeckError as error:
        print(f"stress: {error}", file=sys.stderr)
        return 2

    def runs():
        if args.block:
            yield block_run(folder, args.block.lower(), os.environ.get("PDK_ROOT", ""))
        for deck in args.decks:
            yield run_replay(runner, deck, probes)

    owner = args.block or "the macro"
    probes = [net.lower() for net in args.peak]
    worst, forward, peaks = {}, {}, {net: None for net in probes}
    classes, across, kinds = {}, {}, {}
    try:
        for run, devices, diodes, passives, left_out, waves in runs():
            items = junctions(devices, diodes)
            print(f"{run}: {len(devices)} devices, {len(diodes)} well diodes, "
                  f"{len(items)} junctions over {waves['time'][-1] * 1e6:.1f} us")
            print(f"{run}: {len(passives)} capacitors and resistors of {owner}, "
                  f"left out {left_out_words(left_out)}")
            worst = worst_of(devices, waves, run, worst)
            forward = junction_peaks(items, waves, run, forward)
            for net in probes:
                peaks[net] = extremes(waves, net, run, peaks[net])
            classes = class_worst(devices, waves, run, classes)
            across = passive_peaks(passives, waves, run, across)
            kinds.update({item.name: item.kind for item in passives})
    except (StressError, decks.DeckError, netlist.NetlistError, rawfile.RawError) as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1

    print("\n".join(report(worst, ranked(forward), peaks)))
    print("\n".join(passive_report(across, kinds)))
    print("\n".join(class_report(classes)))
    return 0


def left_out_words(left_out):
    if not left_out:
        return "none of the bench"
    words = []
    for reason, count in sorted(left_out.items()):
        where = "at the top level of the bench" if reason == "top level" else f"in {reason}"
        words.append(f"{count} {where}")
    return ", ".join(words)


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


def rating_words(value):
    return f"rating {value:g} V" if value is not None else "no rating found"


def margin_words(value, limit):
    return f", margin {limit - value:.3f} V" if limit is not None else ""


def passive_report(peaks, kinds):
    """Every passive, highest |V| first, then the worst of each type and the
    figures."""
    lines = []
    for item in ranked(peaks):
        kind = kinds[item.device]
        limit = rating(PASSIVE_RATINGS, kind)
        lines.append(f"passive: {item.device} {kind} {item.value:.3f} V at "
                     f"{item.time * 1e6:.3f} us of {item.run}, {rating_words(limit)}")
    worst = by_kind(peaks, kinds)
    for kind, item in sorted(worst.items()):
        limit = rating(PASSIVE_RATINGS, kind)
        lines.append(f"worst {kind}: {item.device} {item.value:.3f} V, "
                     f"{rating_words(limit)}{margin_words(item.value, limit)}")
    lines.append(f"passive_max_v = {ranked(peaks)[0].value:.4f}")
    for kind, item in sorted(worst.items()):
        lines.append(f"{kind}_max_v = {item.value:.4f}")
    return lines


def class_report(classes):
    """The worst gate-source and drain-source of each device class against its
    rating, then the figures."""
    lines = []
    for name in sorted(classes):
        for figure, words, limit in (("vgs", "gate-source", 0), ("vds", "drain-source", 1)):
            item = classes[name][figure]
            ratings = CLASS_RATINGS.get(name)
            value = ratings[limit] if ratings else None
            lines.append(f"class {name} {words}: {item.device} {item.value:.3f} V at "
                         f"{item.time * 1e6:.3f} us of {item.run}, "
                         f"{rating_words(value)}{margin_words(item.value, value)}")
    for name in sorted(classes):
        for figure in ("vgs", "vds"):
            lines.append(f"{name}_{figure}_max_v = {classes[name][figure].value:.4f}")
    return lines


if __name__ == "__main__":
    sys.exit(main())
