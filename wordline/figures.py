# =============================================================================
# figures.py  Reader of printed bench figures
# =============================================================================

import math
import re

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


class FigureError(Exception):
    pass


def read_figures(path, required=()):
    """Every "name = number" line of a bench log, as a dict of floats."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise FigureError(f"cannot read {path}: {error}") from error

    figures = {}
    for number, line in enumerate(lines, start=1):
        match = FIGURE.match(line)
        if not match:
            continue
        name, text = match.group(1).lower(), match.group(2)
        try:
            value = float(text)
        except ValueError as error:
            raise FigureError(f"{path}:{number}: {name} is not a number: {text}") from error
        if not math.isfinite(value):
            raise FigureError(f"{path}:{number}: {name} is not finite")
        if name in figures and figures[name] != value:
            raise FigureError(f"{path}:{number}: {name} printed twice with two values")
        figures[name] = value

    missing = [name for name in required if name not in figures]
    if missing:
        raise FigureError(f"{path} lacks {', '.join(missing)}")
    return figures
