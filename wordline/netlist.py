# =============================================================================
# netlist.py  SPICE hierarchy reader and MOS device flattener
# =============================================================================

import os
import re
from dataclasses import dataclass, field

MOS_MODEL = re.compile(r"^sky130_fd_pr__([np])fet_\w+$")
WELL_DIODES = {
    "sky130_fd_pr__model__parasitic__diode_pw2dn": "pw2dn",
    "sky130_fd_pr__model__parasitic__diode_ps2dn": "ps2dn",
}
KIT_PASSIVE = re.compile(r"^sky130_fd_pr__((?:cap|res)_\w+)$")
PLAIN_PASSIVES = {"c": "capacitor", "r": "resistor"}
GLOBAL_NETS = {"0", "gnd"}


class NetlistError(Exception):
    pass


@dataclass
class Instance:
    name: str
    nodes: list
    model: str      # empty for a plain C or R element


@dataclass
class Subcircuit:
    name: str
    ports: list
    instances: list = field(default_factory=list)


@dataclass
class Device:
    name: str       # flattened instance name, as ngspice names it
    kind: str       # "n" or "p"
    model: str
    drain: str
    gate: str
    source: str
    body: str


@dataclass
class Diode:
    name: str       # flattened instance name
    kind: str       # "pw2dn" or "ps2dn"
    anode: str
    cathode: str


@dataclass
class Passive:
    name: str       # flattened instance name
    kind: str       # kit device type, or "capacitor" or "resistor"
    plus: str
    minus: str


# ---------------------------------------------------------------- reading

def logical_lines(text):
    """Join continuation lines and drop comments."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        for mark in (" $ ", " ; ", "\t$", "\t;"):
            if mark in line:
                line = line[: line.index(mark)].rstrip()
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line with nothing before it")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_text(path, root=None):
    """A file's text with $ROOT replaced."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error}") from error
    return text.replace("$ROOT", root) if root is not None else text


def include_target(line, path):
    """The absolute file that an .include line of path names."""
    words = line.split(None, 1)
    if len(words) < 2:
        raise NetlistError(f"{path}: .include without a file")
    target = words[1].strip().strip("'\"")
    if not os.path.isabs(target):
        target = os.path.join(os.path.dirname(os.path.abspath(path)), target)
    return target


def read(path, skip_prefixes=(), root=None, _seen=None):
    """Read a deck and its includes. Returns (subcircuits, top instances)."""
    seen = _seen if _seen is not None else set()
    path = os.path.abspath(path)
    if path in seen:
        return {}, []
    seen.add(path)
    text = read_text(path, root)

    subcircuits, top = {}, []
    current = None
    in_control = False
    for line in logical_lines(text):
        word = line.split()[0].lower()
        if in_control:
            in_control = word != ".endc"
            continue
        if word == ".control":
            in_control = True
        elif word == ".include" or word == ".inc":
            target = include_target(line, path)
            if any(target.startswith(prefix) for prefix in skip_prefixes if prefix):
                continue
            more, extra = read(target, skip_prefixes, root, seen)
            subcircuits.update(more)
            top.extend(extra)
        elif word == ".subckt":
            tokens = line.split()
            if len(tokens) < 2:
                raise NetlistError(f"{path}: .subckt without a name")
            ports = [t.lower() for t in tokens[2:] if "=" not in t and t.lower() != "params:"]
            current = Subcircuit(tokens[1].lower(), ports)
        elif word == ".ends":
            if current is None:
                raise NetlistError(f"{path}: .ends without .subckt")
            subcircuits[current.name] = current
            current = None
        elif word.startswith("x"):
            instance = parse_instance(line, path)
            (current.instances if current else top).append(instance)
        elif word[0] in PLAIN_PASSIVES:
            instance = parse_element(line, path)
            (current.instances if current else top).append(instance)
    if current is not None:
        raise NetlistError(f"{path}: .subckt {current.name} has no .ends")
    return subcircuits, top


def parse_instance(line, path):
    # Drop name=value pairs, including ones written with spaces around '='
    text = re.sub(r"\s*=\s*", "=", line)
    tokens = [t for t in text.split() if "=" not in t]
    if len(tokens) < 3:
        raise NetlistError(f"{path}: instance line too short: {line}")
    return Instance(tokens[0].lower(), [t.lower() for t in tokens[1:-1]], tokens[-1].lower())


def parse_element(line, path):
    """A plain C or R line: its name and two nodes, value and options dropped."""
    tokens = re.sub(r"\s*=\s*", "=", line).split()
    if len(tokens) < 4 or "=" in tokens[1] or "=" in tokens[2]:
        raise NetlistError(f"{path}: element line too short: {line}")
    return Instance(tokens[0].lower(), [t.lower() for t in tokens[1:3]], "")


def expand(path, root=None, skip_prefixes=(), _depth=0):
    """The text of a deck with its includes inlined and $ROOT replaced.

    A deck given to ngspice by file name never has $ROOT replaced in the files
    that it includes, so a replay must inline them. Includes under a skipped
    prefix (the kit) are dropped, because their cells come from elsewhere.
    """
    if _depth > 20:
        raise NetlistError(f"{path}: includes nest deeper than 20")
    lines = []
    for line in read_text(path, root).splitlines():
        words = line.split(None, 1)
        if words and words[0].lower() in (".include", ".inc"):
            target = include_target(line, path)
            if any(target.startswith(prefix) for prefix in skip_prefixes if prefix):
                continue
            lines.append(f"* begin {os.path.basename(target)}")
            lines.extend(expand(target, root, skip_prefixes, _depth + 1))
            lines.append(f"* end {os.path.basename(target)}")
        else:
            lines.append(line)
    return lines


# ---------------------------------------------------------------- flattening

def leaves(subcircuits, top):
    """(flattened name, flattened nets, model, models above) of every kit
    device, plain element and instance whose model is not a subcircuit of the
    deck, in hierarchy order."""
    found = []

    def walk(instances, prefix, netmap, owners):
        for instance in instances:
            full = prefix + instance.name
            nets = [netmap.get(n, n if n in GLOBAL_NETS or not prefix else prefix + n)
                    for n in instance.nodes]
            child = subcircuits.get(instance.model)
            if child is None or MOS_MODEL.match(instance.model) or instance.model in WELL_DIODES:
                found.append((full, nets, instance.model, owners))
                continue
            if len(child.ports) != len(nets):
                raise NetlistError(
                    f"{full}: {instance.model} has {len(child.ports)} ports, given {len(nets)}")
            walk(child.instances, full + ".", dict(zip(child.ports, nets)),
                 owners + (instance.model,))

    walk(top, "", {}, ())
    return found


def block_leaves(subcircuits, top, block=None):
    """The leaves, or only those under an instance of the subcircuit block."""
    found = leaves(subcircuits, top)
    if block is None:
        return found
    if block not in subcircuits:
        raise NetlistError(f"the deck defines no subcircuit {block}")
    kept = [leaf for leaf in found if block in leaf[3]]
    if not kept:
        raise NetlistError(f"the deck holds no instance of {block}")
    return kept


def flatten(subcircuits, top, block=None):
    """Every kit MOS device under the top instances, or under every instance
    of the subcircuit block, with flattened nets."""
    devices = []
    for full, nets, model, _ in block_leaves(subcircuits, top, block):
        kind = MOS_MODEL.match(model)
        if kind:
            if len(nets) != 4:
                raise NetlistError(f"{full}: a MOS device needs 4 nodes, has {len(nets)}")
            devices.append(Device(full, kind.group(1), model, *nets))
    return devices


def well_diodes(subcircuits, top, block=None):
    """Every deep n-well diode of the kit under the top instances, found by
    model name wherever it sits, or only those of the subcircuit block."""
    diodes = []
    for full, nets, model, _ in block_leaves(subcircuits, top, block):
        if model in WELL_DIODES:
            if len(nets) != 2:
                raise NetlistError(f"{full}: a diode needs 2 nodes, has {len(nets)}")
            diodes.append(Diode(full, WELL_DIODES[model], *nets))
    return diodes


def passive_kind(name, model):
    """Device type of a capacitor or resistor leaf, or None for anything else."""
    if not model:
        return PLAIN_PASSIVES[name.rsplit(".", 1)[-1][0]]
    kit = KIT_PASSIVE.match(model)
    return kit.group(1) if kit else None


def passives(subcircuits, top, bench_models=(), block=None):
    """Every capacitor and resistor of the kit or of plain SPICE under the top
    instances, or under every instance of the subcircuit block, and by reason
    the count of those left out.

    Elements at the top level and under an instance of a bench model belong to
    the bench. A kit resistor's third node is its body, so the first two nodes
    are the terminals that the element stands across.
    """
    kept, left_out = [], {}
    for full, nets, model, owners in block_leaves(subcircuits, top, block):
        kind = passive_kind(full, model)
        if kind is None:
            continue
        if len(nets) < 2:
            raise NetlistError(f"{full}: a {kind} needs 2 nodes, has {len(nets)}")
        bench = next((owner for owner in owners if owner in bench_models), None)
        if not owners:
            left_out["top level"] = left_out.get("top level", 0) + 1
        elif bench:
            left_out[bench] = left_out.get(bench, 0) + 1
        else:
            kept.append(Passive(full, kind, nets[0], nets[1]))
    return kept, left_out
