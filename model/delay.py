# =============================================================================
# delay.py  Strobe to far-end delay and edges of the word line
# =============================================================================

import math

LN10 = math.log(10.0)
LN9 = math.log(9.0)

# The five-section row's far end rises from 10 to 90 % in 1.84 T_wire after
# an ideal step (4.57 ns in ngspice).
WIRE_EDGE = 1.84


class FitError(Exception):
    pass


def lumped_fit(delay_small, delay_large, load_small, load_large):
    """Turn-on time and pull resistance from delays into two lumped loads.

    t(C) = t_on + ln(10) R C, so R = (t_large - t_small) / (ln(10) (C_large - C_small))
    and t_on = t_small - ln(10) R C_small. A pull path that gets faster with
    more load has no resistance to fit, and fails.
    """
    if load_large <= load_small:
        raise FitError("the large load must exceed the small one")
    resistance = (delay_large - delay_small) / (LN10 * (load_large - load_small))
    if resistance <= 0:
        raise FitError(f"delay falls with load ({delay_small:.4g} s to {delay_large:.4g} s)")
    turn_on = delay_small - LN10 * resistance * load_small
    return turn_on, resistance


def edge_fit(edge_small, edge_large, load_small, load_large):
    """Intrinsic edge and edge resistance from 10-90 % edges into two loads.

    e(C) = e_0 + ln(9) R_e C
    """
    if load_large <= load_small:
        raise FitError("the large load must exceed the small one")
    resistance = (edge_large - edge_small) / (LN9 * (load_large - load_small))
    if resistance <= 0:
        raise FitError(f"edge falls with load ({edge_small:.4g} s to {edge_large:.4g} s)")
    return edge_small - LN9 * resistance * load_small, resistance


def path_resistance(pull, leg, rows):
    """R_path = R_pull + N R_leg, every one of N rows drawing through one leg."""
    return pull + rows * leg


def far_end_delay(turn_on, resistance, row):
    """t_90 = t_on + ln(10) R C + 2 T_wire

    The pull path charges the whole row as one capacitance, and the wire adds
    twice its Elmore delay to the far end's 90 % point.
    """
    return turn_on + LN10 * resistance * row.capacitance + 2.0 * row.elmore


def far_end_edge(intrinsic, resistance, row):
    """t_10-90 = e_0 + ln(9) R C + k_w T_wire

    The driver's edge into the row's capacitance plus the wire's own edge at
    the far end, k_w T_wire.
    """
    return intrinsic + LN9 * resistance * row.capacitance + WIRE_EDGE * row.elmore


def error_pct(model, transistors):
    """|model - transistors| / transistors, in percent."""
    if transistors <= 0:
        raise FitError(f"transistor delay {transistors!r} is not positive")
    return 100.0 * abs(model - transistors) / transistors


def worst_error(pairs):
    """The case whose model delay is furthest from the transistors', as
    (error in percent, case), from a dict of case to (model, transistors)."""
    if not pairs:
        raise FitError("no case to compare")
    return max((error_pct(model, transistors), case)
               for case, (model, transistors) in pairs.items())
