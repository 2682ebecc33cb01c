# =============================================================================
# read.py  Read level error and kT/C noise on the word line
# =============================================================================

import math

BOLTZMANN = 1.380649e-23


def leakage_error(lumped_error, pull, path):
    """V_leak = V_lumped R_path / R_pull

    The lumped run settles to I_leak R_pull below the rail. In the bank the
    same leakage flows through the row's share of the leg as well. The wire
    carries no steady current, so the far end sits at the near end's level.
    """
    if pull <= 0:
        raise ValueError(f"pull resistance {pull!r} is not positive")
    return lumped_error * path / pull


def settling_error(level, time, turn_on, resistance, row):
    """V_settle = V exp(-(t - t_on) / tau), tau = R C + T_wire"""
    tau = resistance * row.capacitance + row.elmore
    return abs(level) * math.exp(-max(time - turn_on, 0.0) / tau)


def read_error(level, time, turn_on, resistance, row, lumped_error, pull):
    """|V_WL(t) - V_RD| = V_settle + |V_leak|"""
    return (settling_error(level, time, turn_on, resistance, row)
            + abs(leakage_error(lumped_error, pull, resistance)))


def ktc_noise(capacitance, temperature):
    """v_n = sqrt(k T / C), the noise a resistance of any value leaves on C."""
    return math.sqrt(BOLTZMANN * (temperature + 273.15) / capacitance)
