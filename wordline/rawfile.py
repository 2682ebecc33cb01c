# =============================================================================
# rawfile.py  ngspice binary raw file reader
# =============================================================================

import numpy as np


class RawError(Exception):
    pass


def read(path):
    """Real transient data of the last plot: dict of lower-case name to array."""
    try:
        with open(path, "rb") as handle:
            blob = handle.read()
    except OSError as error:
        raise RawError(f"cannot read {path}: {error}") from error

    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise RawError(f"{path}: no binary section")
    header = blob[:marker].decode("ascii", "replace").splitlines()
    data = blob[marker + len(b"Binary:\n"):]

    fields, names = {}, []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) >= 3 and parts[0].isdigit():
                names.append(parts[1].lower())
                continue
            in_variables = False
        if line.startswith("Variables:"):
            in_variables = True
        elif ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip().lower()] = value.strip()

    if "complex" in fields.get("flags", ""):
        raise RawError(f"{path}: complex data is not a transient")
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError) as error:
        raise RawError(f"{path}: header lacks its counts") from error
    if count != len(names):
        raise RawError(f"{path}: header lists {len(names)} of {count} variables")
    if len(data) < count * points * 8:
        raise RawError(f"{path}: data holds {len(data)} bytes, needs {count * points * 8}")

    table = np.frombuffer(data, dtype="<f8", count=count * points).reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise RawError(f"{path}: data holds a value that is not finite")
    return {name: table[:, index] for index, name in enumerate(names)}
