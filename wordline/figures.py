# =============================================================================
# figures.py  Reader of printed bench figures
# =============================================================================

import math
import re

# An ngspice measure line carries more after its value (at=, from=, targ=),
# so only the first word after the '=' is the figure.
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)(?:\s.*)?$")

# ngspice's print listing names each vector by its instance path
LISTED = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)(?:\s.*)?$")


class FigureError(Exception):
    pass


def parse_figures(text, source, required=(), failure=None, pattern=FIGURE):
    """Every "name = number" line of a log's text, as a dict of floats.

    A value that is no finite number, a name printed twice with two values,
    a required name that is missing and a line that matches failure each
    raise FigureError, with source in the message.
    """
    figures = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if failure is not None and failure.search(line):
            raise FigureError(f"{source}:{number}: {line.strip()}")
        match = pattern.match(line)
        if not match:
            continue
        name, word = match.group(1).lower(), match.group(2)
        try:
            value = float(word)
        except ValueError as error:
            raise FigureError(f"{source}:{number}: {name} is not a number: {word}") from error
        if not math.isfinite(value):
            raise FigureError(f"{source}:{number}: {name} is not finite")
        if name in figures and figures[name] != value:
            raise FigureError(f"{source}:{number}: {name} printed twice with two values")
        figures[name] = value

    missing = [name for name in required if name not in figures]
    if missing:
        raise FigureError(f"{source} lacks {', '.join(missing)}")
    return figures


def read_figures(path, required=(), failure=None, pattern=FIGURE):
    """The figures of a log file, as parse_figures gives them."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise FigureError(f"cannot read {path}: {error}") from error
    return parse_figures(text, path, required, failure, pattern)
