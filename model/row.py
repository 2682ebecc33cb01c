# =============================================================================
# row.py  Row load of the word line as the model sees it
# =============================================================================

from dataclasses import dataclass

# same elements as the bench model of the row
SECTION_OHM  = 400.0
WIRE_F       = 80e-15
CONTROL_F    = 250e-15
FLOATING_F   = 166.7e-15
CELLS        = (3, 3, 3, 3, 4)


def series(*capacitances):
    return 1.0 / sum(1.0 / c for c in capacitances)


@dataclass(frozen=True)
class Row:
    """The five RC sections of one row, each a wire resistance and the
    capacitance that hangs on its far node."""
    resistances: tuple
    capacitances: tuple

    @property
    def capacitance(self):
        """C = sum of the section capacitances."""
        return sum(self.capacitances)

    @property
    def wire_resistance(self):
        return sum(self.resistances)

    @property
    def elmore(self):
        """T_wire = sum over sections k of R_k times the capacitance beyond it.

        The driver's own resistance is not in it, so this is the wire's share
        of the far end's Elmore delay.
        """
        total, beyond = 0.0, self.capacitance
        for resistance, capacitance in zip(self.resistances, self.capacitances):
            total += resistance * beyond
            beyond -= capacitance
        return total


def standard_row(scale=1.0):
    """The row of sixteen cells and 2 kOhm of wire, its capacitance scaled."""
    cell = series(CONTROL_F, FLOATING_F)
    capacitances = tuple(scale * (WIRE_F + count * cell) for count in CELLS)
    return Row((SECTION_OHM,) * len(CELLS), capacitances)
