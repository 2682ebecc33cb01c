# =============================================================================
# power.py  Average pin power of a bench over named windows
# =============================================================================

import argparse
import os
import sys

import numpy as np

from wordline.function_check import CheckError, read_table

SCALE = {"nW": 1e9, "uW": 1e6, "mW": 1e3}


class PowerError(Exception):
    pass


def parse_time(text):
    suffixes = {"n": 1e-9, "u": 1e-6, "m": 1e-3}
    try:
        if text and text[-1] in suffixes:
            return float(text[:-1]) * suffixes[text[-1]]
        return float(text)
    except ValueError as error:
        raise PowerError(f"bad time {text!r}") from error


def parse_window(text):
    """NAME:FROM:TO, times in s or with an n, u or m suffix."""
    parts = text.split(":")
    if len(parts) != 3 or not parts[0]:
        raise PowerError(f"bad window {text!r}, expected NAME:FROM:TO")
    start, stop = parse_time(parts[1]), parse_time(parts[2])
    if stop <= start:
        raise PowerError(f"window {parts[0]} ends before it starts")
    return parts[0], start, stop


def parse_share(text):
    """NAME:COUNT, the worst window divided among COUNT users."""
    parts = text.split(":")
    if len(parts) != 2 or not parts[0]:
        raise PowerError(f"bad share {text!r}, expected NAME:COUNT")
    try:
        count = int(parts[1])
    except ValueError as error:
        raise PowerError(f"bad count in share {text!r}") from error
    if count < 1:
        raise PowerError(f"share {parts[0]} needs a count of at least 1")
    return parts[0], count


def parse_term(text):
    """VOLTAGE*CURRENT, two column names whose product is a pin's power."""
    parts = text.lower().split("*")
    if len(parts) != 2 or not all(parts):
        raise PowerError(f"bad term {text!r}, expected VOLTAGE*CURRENT")
    return parts[0], parts[1]


def instant_power(columns, terms):
    total = np.zeros(len(columns["time"]))
    for voltage, current in terms:
        for name in (voltage, current):
            if name not in columns:
                raise PowerError(f"column {name} is not in the table")
        total += np.asarray(columns[voltage]) * np.asarray(columns[current])
    return total


def window_average(time, power, start, stop):
    """Time average over [start, stop], trapezoidal on the simulator's own steps."""
    time = np.asarray(time)
    if start < time[0] or stop > time[-1]:
        raise PowerError(f"window {start:g} to {stop:g} s lies outside the run")
    inside = (time > start) & (time < stop)
    edges_t = np.concatenate(([start], time[inside], [stop]))
    edges_p = np.concatenate(([np.interp(start, time, power)], power[inside],
                              [np.interp(stop, time, power)]))
    area = np.sum((edges_p[1:] + edges_p[:-1]) / 2 * np.diff(edges_t))
    return float(area / (stop - start))


def drift(results, earlier):
    """Largest change from an earlier window to its judged one, in % of the worst."""
    judged = dict(results)
    worst = max(judged.values())
    if worst <= 0:
        raise PowerError(f"the worst window holds {worst:g} W, so no drift can be taken")
    largest = 0.0
    for name, value in earlier:
        if name not in judged:
            raise PowerError(f"settle window {name} has no window of that name")
        largest = max(largest, abs(judged[name] - value))
    return 100 * largest / worst


def main(argv=None):
    parser = argparse.ArgumentParser(description="average pin power over windows")
    parser.add_argument("table", help="wrdata table, one scale column, vector names")
    parser.add_argument("--term", action="append", required=True, type=parse_term,
                        help="VOLTAGE*CURRENT, repeated for every pin")
    parser.add_argument("--window", action="append", required=True, type=parse_window,
                        help="NAME:FROM:TO, repeated")
    parser.add_argument("--settle", action="append", default=[], type=parse_window,
                        help="NAME:FROM:TO, an earlier window of the window NAME")
    parser.add_argument("--share", action="append", default=[], type=parse_share,
                        help="NAME:COUNT, the worst window over COUNT")
    parser.add_argument("--unit", choices=sorted(SCALE), required=True)
    parser.add_argument("--figure", required=True, help="name of the worst-window figure")
    args = parser.parse_args(argv)

    table = args.table
    if not os.path.isabs(table):
        table = os.path.join(os.environ.get("SIGNOFF_DIR", "."), table)
    try:
        columns = read_table(table, ("time",))
        power = instant_power(columns, args.term)
        results = [(name, window_average(columns["time"], power, start, stop))
                   for name, start, stop in args.window]
        earlier = [(name, window_average(columns["time"], power, start, stop))
                   for name, start, stop in args.settle]
        change = drift(results, earlier) if earlier else None
    except (CheckError, PowerError) as error:
        print(f"power: {error}", file=sys.stderr)
        return 1

    scale = SCALE[args.unit]
    unit = args.unit.lower()
    for name, value in results:
        print(f"{name}_{unit} = {value * scale:.6g}")
    for name, value in earlier:
        print(f"{name}_early_{unit} = {value * scale:.6g}")
    worst = max(value for _, value in results)
    print(f"{args.figure}_{unit} = {worst * scale:.6g}")
    for name, count in args.share:
        print(f"{name}_{unit} = {worst * scale / count:.6g}")
    if change is not None:
        print(f"{args.figure}_drift_pct = {change:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
