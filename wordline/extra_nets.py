# =============================================================================
# extra_nets.py  Extracted nets that the schematic lacks
# =============================================================================

import argparse
import os
import sys

KIT_PREFIX = "sky130_fd_pr__"


class ExtraNetsError(Exception):
    pass


def logical_lines(path):
    """Lines of a SPICE file with continuations joined and comments dropped."""
    try:
        with open(path) as handle:
            raw = handle.read().splitlines()
    except OSError as error:
        raise ExtraNetsError(f"cannot read {path}: {error}") from error
    lines = []
    for line in raw:
        line = line.split("$")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise ExtraNetsError(f"{path}: continuation with nothing before it")
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def subcircuits(path, seen=None):
    """{name: (ports, element lines)} of a file and the files it includes."""
    seen = set() if seen is None else seen
    path = os.path.abspath(path)
    if path in seen:
        return {}
    seen.add(path)
    found, current = {}, None
    for line in logical_lines(path):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".include":
            target = words[1].strip("'\"")
            found.update(subcircuits(os.path.join(os.path.dirname(path), target), seen))
        elif keyword == ".subckt":
            ports = [word for word in words[2:] if "=" not in word]
            current = found[words[1].lower()] = (ports, [])
        elif keyword == ".ends":
            current = None
        elif current is not None and not keyword.startswith("."):
            current[1].append(words)
    return found


def element_nodes(words, known):
    """Nodes of one element and the subcircuit it calls, if any."""
    name = words[0].lower()
    if name[0] in "cr":
        if len(words) < 4:
            raise ExtraNetsError(f"element with too few fields: {' '.join(words)}")
        return words[1:3], None
    if name[0] != "x":
        raise ExtraNetsError(f"element that is not read: {' '.join(words)}")
    fields = [word for word in words[1:] if "=" not in word]
    for index, word in enumerate(fields):
        if word.lower().startswith(KIT_PREFIX):
            return fields[:index], None
    if not fields or fields[-1].lower() not in known:
        raise ExtraNetsError(f"instance of no known subcircuit: {' '.join(words)}")
    return fields[:-1], fields[-1].lower()


def schematic_nets(path, top):
    """Every net of the flattened schematic, named as the extraction names
    them: an inner net n of instance x1 becomes x1_n."""
    found = subcircuits(path)
    if top.lower() not in found:
        raise ExtraNetsError(f"{path} defines no subcircuit {top}")
    nets = set()

    def walk(cell, mapping, prefix):
        ports, elements = found[cell]
        for words in elements:
            nodes, called = element_nodes(words, found)
            local = {}
            for node in nodes:
                key = node.lower()
                local[key] = mapping.get(key, f"{prefix}{key}")
                nets.add(local[key])
            if called is not None:
                inner_ports = [port.lower() for port in found[called][0]]
                if len(inner_ports) != len(nodes):
                    raise ExtraNetsError(f"{words[0]} has {len(nodes)} nodes for {called}")
                walk(called, dict(zip(inner_ports, (local[n.lower()] for n in nodes))),
                     f"{prefix}{words[0].lower()}_")

    top_ports = [port.lower() for port in found[top.lower()][0]]
    nets.update(top_ports)
    walk(top.lower(), {port: port for port in top_ports}, "")
    return nets


def extracted_nets(path, top):
    """Every net that an element of the extracted subcircuit touches."""
    found = subcircuits(path)
    if top.lower() not in found:
        raise ExtraNetsError(f"{path} defines no subcircuit {top}")
    ports, elements = found[top.lower()]
    if not elements:
        raise ExtraNetsError(f"{path}: subcircuit {top} is empty")
    nets = {port.lower() for port in ports}
    for words in elements:
        nodes, called = element_nodes(words, found)
        if called is not None:
            raise ExtraNetsError(f"{path}: the extraction is not flat at {words[0]}")
        nets.update(node.lower() for node in nodes)
    return nets


def extra_nets(schematic, extracted, top):
    return sorted(extracted_nets(extracted, top) - schematic_nets(schematic, top) - {"0"})


def main(argv=None):
    parser = argparse.ArgumentParser(description="extracted nets that the schematic lacks")
    parser.add_argument("schematic", help="schematic of the cell, with its includes")
    parser.add_argument("cell", help="name of the cell's subcircuit")
    parser.add_argument("--extracted", help="extracted netlist (default: $SIGNOFF_NETLIST)")
    args = parser.parse_args(argv)

    extracted = args.extracted or os.environ.get("SIGNOFF_NETLIST")
    if not extracted:
        print("extra_nets: no extracted netlist given and SIGNOFF_NETLIST is not set",
              file=sys.stderr)
        return 2
    try:
        names = extra_nets(args.schematic, extracted, args.cell)
    except ExtraNetsError as error:
        print(f"extra_nets: {error}", file=sys.stderr)
        return 1
    for name in names:
        print(f"extra net: {name}")
    print(f"count = {len(names)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
