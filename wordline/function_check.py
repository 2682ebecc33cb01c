# =============================================================================
# function_check.py  Word-line levels against the bench's expectations
# =============================================================================

import argparse
import math
import os
import sys
from dataclasses import dataclass

LEVEL_TOLERANCE_V = 0.1   # WL against the expected level at a check
HOLD_TOLERANCE_V = 0.5    # WL against HVGND while a mode changes
COLUMNS = ("time", "v(wl_far)", "v(ready)", "v(expect)", "v(check)", "v(hold)")


class CheckError(Exception):
    pass


@dataclass
class Window:
    kind: str           # "check" or "hold"
    start: float
    stop: float
    expected: float
    worst: float        # WL sample farthest from the expected level
    ready_low: bool
    passed: bool


def read_table(path, required=COLUMNS):
    """wrdata output with one scale column and a header of vector names."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise CheckError(f"cannot read {path}: {error}") from error
    if not lines:
        raise CheckError(f"{path} is empty")
    names = [name.lower() for name in lines[0]]
    missing = [column for column in required if column not in names]
    if missing:
        raise CheckError(f"{path} lacks {', '.join(missing)}")
    columns = {name: [] for name in names}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise CheckError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise CheckError(f"{path}:{number}: {error}") from error
        if not all(math.isfinite(value) for value in values):
            raise CheckError(f"{path}:{number}: a value is not finite")
        for name, value in zip(names, values):
            columns[name].append(value)
    if len(columns["time"]) < 2:
        raise CheckError(f"{path} holds fewer than two samples")
    return columns


def windows(columns, ready_threshold):
    """Split the run into check and hold windows and judge each."""
    time = columns["time"]
    wl = columns["v(wl_far)"]
    found = []
    for kind, flag in (("check", "v(check)"), ("hold", "v(hold)")):
        current = None
        for index, value in enumerate(columns[flag]):
            if value > 0.5:
                if current is None:
                    current = []
                current.append(index)
            elif current is not None:
                found.append(judge(kind, current, time, wl, columns, ready_threshold))
                current = None
        if current is not None:
            found.append(judge(kind, current, time, wl, columns, ready_threshold))
    return sorted(found, key=lambda window: window.start)


def judge(kind, indices, time, wl, columns, ready_threshold):
    if kind == "check":
        expected = columns["v(expect)"][indices[len(indices) // 2]]
        tolerance = LEVEL_TOLERANCE_V
    else:
        expected = 0.0
        tolerance = HOLD_TOLERANCE_V
    worst = max((wl[i] for i in indices), key=lambda value: abs(value - expected))
    ready_low = any(columns["v(ready)"][i] < ready_threshold for i in indices)
    passed = abs(worst - expected) <= tolerance and not (kind == "check" and ready_low)
    return Window(kind, time[indices[0]], time[indices[-1]], expected, worst, ready_low, passed)


def main(argv=None):
    parser = argparse.ArgumentParser(description="judge WL in the function bench")
    parser.add_argument("table", nargs="?",
                        default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "function.dat"))
    parser.add_argument("--vdd", type=float, default=None,
                        help="logic supply; default $SIGNOFF_VDD")
    parser.add_argument("--checks", type=int, required=True,
                        help="number of check windows the deck defines")
    parser.add_argument("--holds", type=int, required=True,
                        help="number of hold windows the deck defines")
    args = parser.parse_args(argv)

    vdd = args.vdd if args.vdd is not None else float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not math.isfinite(vdd):
        print("function_check: no logic supply given", file=sys.stderr)
        return 2
    try:
        found = windows(read_table(args.table), vdd / 2)
    except CheckError as error:
        print(f"function_check: {error}", file=sys.stderr)
        return 1

    checks = sum(window.kind == "check" for window in found)
    holds = sum(window.kind == "hold" for window in found)
    if (checks, holds) != (args.checks, args.holds):
        print(f"function_check: found {checks} checks and {holds} holds, the deck defines "
              f"{args.checks} and {args.holds}", file=sys.stderr)
        return 1

    print(f"{'window':<6} {'from us':>8} {'to us':>8} {'expect V':>9} {'WL V':>8}  verdict")
    for window in found:
        verdict = "ok" if window.passed else ("ready low" if window.ready_low
                                              and window.kind == "check" else "wrong level")
        print(f"{window.kind:<6} {window.start * 1e6:8.3f} {window.stop * 1e6:8.3f} "
              f"{window.expected:9.3f} {window.worst:8.3f}  {verdict}")
    print(f"errors = {sum(not window.passed for window in found)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
