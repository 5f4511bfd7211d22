"""Loop gain of the integrator's half circuit, broken at the OTA input."""

import cmath
import math
from dataclasses import dataclass

import numpy

LOWEST_HZ = 1e6
HIGHEST_HZ = 1e11
POINTS_PER_DECADE = 50


class LoopError(ValueError):
    """The loop has no usable crossing above 1 MHz, or its values are unphysical."""


@dataclass(frozen=True)
class Loop:
    """T(s) = gm C_int / (G_par (C_int + C_L) + s (C_s (C_int + C_L) + C_int C_L)) / (1 + s/w_fold)

    The pair's gm drives the output (C_L) through the folding node's pole, and C_int feeds
    the output back to the summing node, which has C_s and G_par (zero with SW1 open).
    """

    gm: float         # S
    g_par: float      # S, summing node to AC ground
    c_s: float        # F, summing node
    c_int: float      # F
    c_load: float     # F, output node
    fold_hz: float    # folding-node pole

    def __post_init__(self):
        for name in ("gm", "c_int", "c_load", "fold_hz"):
            if not getattr(self, name) > 0:
                raise LoopError(f"{name} must be positive, not {getattr(self, name)}")
        for name in ("g_par", "c_s"):
            if not getattr(self, name) >= 0:
                raise LoopError(f"{name} must not be negative, not {getattr(self, name)}")

    def gain(self, f_hz):
        s = 2j * math.pi * f_hz
        denominator = (self.g_par * (self.c_int + self.c_load)
                       + s * (self.c_s * (self.c_int + self.c_load) + self.c_int * self.c_load))
        return self.gm * self.c_int / denominator / (1 + s / (2 * math.pi * self.fold_hz))

    @property
    def plateau(self):
        """T0 = gm R_par C_int / (C_int + C_L), infinite with SW1 open."""
        if self.g_par == 0:
            return math.inf
        return self.gm / self.g_par * self.c_int / (self.c_int + self.c_load)

    @property
    def gbw_hz(self):
        return self.gm / (2 * math.pi * (self.c_s * (1 + self.c_load / self.c_int)
                                         + self.c_load))


@dataclass(frozen=True)
class Crossing:
    f_hz: float
    pm_deg: float


def crossings(loop, lowest_hz=LOWEST_HZ, highest_hz=HIGHEST_HZ):
    """Every falling 0 dB crossing between the two frequencies, by bisection."""
    decades = math.log10(highest_hz / lowest_hz)
    grid = numpy.logspace(math.log10(lowest_hz), math.log10(highest_hz),
                          int(decades * POINTS_PER_DECADE) + 1)
    magnitude = numpy.abs(loop.gain(grid))
    falling = numpy.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    found = []
    for k in falling:
        low, high = grid[k], grid[k + 1]
        for _ in range(50):
            middle = math.sqrt(low * high)
            if abs(loop.gain(middle)) >= 1:
                low = middle
            else:
                high = middle
        f_hz = math.sqrt(low * high)
        found.append(Crossing(f_hz, 180 + math.degrees(cmath.phase(loop.gain(f_hz)))))
    return found


def crossing(loop):
    """The one falling crossing above 1 MHz, as the loop-gain bench reads it."""
    found = crossings(loop)
    if len(found) != 1:
        raise LoopError(f"{len(found)} falling 0 dB crossings above {LOWEST_HZ:g} Hz, "
                        "not exactly one")
    return found[0]
