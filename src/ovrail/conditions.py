"""Characterisation conditions"""

from dataclasses import dataclass

# the kit's own slew index, in ns, taken between 20 % and 80 % of the supply
SLEWS_NS = (0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5)
LOW, HIGH = 0.2, 0.8
# the pin capacitance and energy are taken at this slew
CAP_SLEW = 2
# settling time after each input ramp, in ns
SETTLE_NS = 6.0
# Largest load on the output of a pass cell, in pF. Liberty carries it as the output's max_capacitance,
# and the derate covers every load up to it.
PASS_LOAD_PF = 0.02


class CharacterizeError(RuntimeError):
    pass


@dataclass(frozen=True)
class Thresholds:
    """Shares of the supply at which a library takes its delays and slews.

    high_level is the share at which a rising output counts as settled, for a cell whose outputs stop short
    of the supply; None holds every output to its rails.
    """
    input: float = 0.5
    output: float = 0.5
    low: float = LOW
    high: float = HIGH
    high_level: float | None = None

    @property
    def span(self):
        return self.high - self.low


FULL_SWING = Thresholds()
