# ------------------------------------------------------------------------------
# measure.py : count conversion and figure parsing for benches
# ------------------------------------------------------------------------------
import math
import re
from statistics import NormalDist

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(\S+)\s*$")


class MeasurementError(ValueError):
    pass


# ==============================================================================
# Figures printed by a run
# ==============================================================================
def read_figures(text):
    """Every "name = number" line of a run log, the last value of each name."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            continue
    return figures


def require(figures, name):
    if name not in figures:
        raise MeasurementError(f"figure {name} missing from the run")
    value = figures[name]
    if not math.isfinite(value):
        raise MeasurementError(f"figure {name} is not finite ({value})")
    return value


def whole_count(figures, name):
    value = require(figures, name)
    if value != int(value):
        raise MeasurementError(f"count {name} is not whole ({value})")
    return int(value)


# ==============================================================================
# Offset from an up/down count
# ==============================================================================
def offset_from_count(count, cycles, sigma):
    """Input-referred offset that gives an up/down count over cycles decisions.

    A decision is a one with probability Phi(x / sigma), so the count is
    C = N (2 Phi - 1) and x = sigma Phi^-1((1 + C / N) / 2). A count at either
    end only bounds the offset, so it is returned as the bound of half a
    decision from the end, with the flag set.
    """
    if not isinstance(count, int) or not isinstance(cycles, int):
        raise MeasurementError("count and cycles must be whole numbers")
    if cycles <= 0:
        raise MeasurementError(f"cycles must be positive ({cycles})")
    if abs(count) > cycles or (count + cycles) % 2:
        raise MeasurementError(f"count {count} is impossible over {cycles} decisions")
    if not sigma > 0 or not math.isfinite(sigma):
        raise MeasurementError(f"noise sigma must be positive ({sigma})")

    bounded = abs(count) == cycles
    if bounded:
        count = int(math.copysign(cycles - 1, count))
    probability = (1 + count / cycles) / 2
    return sigma * NormalDist().inv_cdf(probability), bounded
