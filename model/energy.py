# =============================================================================
# energy.py  Energy per strobe and per mode change of one row
# =============================================================================


def charge_at(load, load_small, load_large, charge_small, charge_large):
    """Q(C) = Q_small + (C - C_small) (Q_large - Q_small) / (C_large - C_small)

    A supply's charge per strobe cycle is linear in the row's capacitance: the
    slope is the row's swing and the rest is the shifter and gate charge.
    """
    if load_large <= load_small:
        raise ValueError("the large load must exceed the small one")
    slope = (charge_large - charge_small) / (load_large - load_small)
    return charge_small + (load - load_small) * slope


def strobe_energy(levels, charges):
    """E_strobe = sum over supplies k of V_k Q_k

    With Q_k the charge that supply k delivers over one strobe cycle (work
    edge and return). For the row's own rail this is C V^2; the VPP, VNN and
    VDD pins add the shifter and gate charge. A negative rail delivers a
    negative charge, so every term is positive.
    """
    if set(levels) != set(charges):
        raise ValueError(f"supplies {sorted(levels)} and charges {sorted(charges)} differ")
    return sum(levels[name] * charges[name] for name in levels)


def change_energy(bank_energy, rows=64):
    """E_change = E_bank / N, the row's share of what the bank of N rows draws
    over one mode change."""
    return bank_energy / rows
