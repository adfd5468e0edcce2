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


# ==============================================================================
# Offset from sampled inputs and their decisions
# ==============================================================================
def decision_threshold(inputs, decisions):
    """Input level that splits the decisions with the fewest on the wrong side.

    A decision is a one when the input lies above the threshold. A split lies
    between two neighbouring sampled inputs. Where several splits leave
    equally few decisions on the wrong side, they span the range from the
    input below the lowest of them to the input above the highest, and the
    threshold is the middle of that range, so no split is preferred. Returns
    the threshold, the number of wrong-side decisions and the width of the
    range. A window whose decisions all fall on one side of every split only
    bounds the threshold, so it is refused.
    """
    if len(inputs) != len(decisions):
        raise MeasurementError(f"{len(inputs)} inputs against {len(decisions)} decisions")
    if len(inputs) < 2:
        raise MeasurementError("too few decisions for a threshold")
    pairs = []
    for value, decision in zip(inputs, decisions):
        if not math.isfinite(value):
            raise MeasurementError(f"input {value} is not finite")
        if decision not in (0, 1, True, False):
            raise MeasurementError(f"decision {decision!r} is neither 0 nor 1")
        pairs.append((float(value), int(decision)))
    pairs.sort()

    # wrong-side decisions for a split before position i: ones at or below it, zeros above it
    zeros_above = sum(1 for _, decision in pairs if decision == 0)
    ones_below = 0
    wrong = [ones_below + zeros_above]
    for _, decision in pairs:
        if decision:
            ones_below += 1
        else:
            zeros_above -= 1
        wrong.append(ones_below + zeros_above)

    fewest = min(wrong)
    best = [index for index, count in enumerate(wrong) if count == fewest]
    if best[0] == 0 or best[-1] == len(pairs):
        raise MeasurementError("every decision lies on one side of the threshold, which is only bounded")
    low, high = pairs[best[0] - 1][0], pairs[best[-1]][0]
    return (low + high) / 2, fewest, high - low


# ==============================================================================
# Time reversals of the sequencer's co-simulation
# ==============================================================================
REVERSAL = re.compile(r"^Error: time reversal \(([-+0-9.eE]+)->([-+0-9.eE]+)\) in Icarus Shim VPI!$")


def shim_reversal(line):
    """The (ahead, back) times of a time reversal that the Icarus shim reported.

    When ngspice rejects a step after the Verilog side has advanced to its
    end, the shim holds the Verilog side until the analog time catches up and
    reports it as an error, although the run goes on. Returns None for any
    other line.
    """
    match = REVERSAL.match(line.strip())
    if not match:
        return None
    ahead, back = float(match.group(1)), float(match.group(2))
    if not ahead > back:
        raise MeasurementError(f"a time reversal that does not go back: {line.strip()}")
    return ahead, back


def crossing_times(time, values, level):
    """Times at which a sampled waveform crosses a level, either way."""
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1] - level, values[index] - level
        if (before < 0) != (after < 0):
            share = before / (before - after)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def unsafe_reversals(reversals, time, inputs, level, margin):
    """Reversals during which an input of the sequencer changed.

    The Verilog side cannot go back, so a reversal is exact only when none of
    its inputs crossed the bridge threshold between the time it was taken
    back to and the time it had reached. The interval is widened by margin on
    both sides (the model's output delay). A reversal outside the saved
    waveform cannot be judged and counts as unsafe.
    """
    edges = sorted(edge for values in inputs for edge in crossing_times(time, values, level))
    unsafe = []
    for ahead, back in reversals:
        if back < time[0] or ahead > time[-1]:
            unsafe.append((ahead, back))
        elif any(back - margin <= edge <= ahead + margin for edge in edges):
            unsafe.append((ahead, back))
    return unsafe
