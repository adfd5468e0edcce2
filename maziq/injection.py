# ------------------------------------------------------------------------------
# injection.py : seeded comparator noise for transient benches
# ------------------------------------------------------------------------------
import math
import random
from statistics import NormalDist

from maziq.measure import MeasurementError


# ==============================================================================
# Unit sequence at the comparator input
# ==============================================================================
def paired_sequence(seed, half_period, cycles):
    """Unit-variance noise values, one a cycle, antiperiodic in half_period.

    The magnitudes are the half_period quantiles of a half-normal, in a
    seeded order with seeded signs, and every value returns negated
    half_period cycles later. Any window of 2 * half_period cycles therefore
    holds each value with its negative, wherever it starts.
    """
    if half_period < 1 or cycles < 1:
        raise MeasurementError("half period and length must be positive")
    generator = random.Random(seed)
    normal = NormalDist()
    magnitudes = [normal.inv_cdf(0.5 + 0.5 * (index + 0.5) / half_period) for index in range(half_period)]
    generator.shuffle(magnitudes)
    first_half = [value if generator.random() < 0.5 else -value for value in magnitudes]

    # rescale so that the sequence has unit rms exactly
    rms = math.sqrt(sum(value * value for value in first_half) / half_period)
    first_half = [value / rms for value in first_half]

    period = first_half + [-value for value in first_half]
    return [period[index % (2 * half_period)] for index in range(cycles)]


# ==============================================================================
# Shaping through the input path
# ==============================================================================
def shape(target, response, limit=50.0):
    """Source steps that give target at the sampling instants.

    response[i] is the sampled input-path output i samples after a source step
    of one cycle and unit height, beginning with the first sample after the
    step. Source value k then reaches sample k + 1 + i through response[i],
    and the recursion removes the memory of the earlier steps.
    """
    if not response or response[0] <= 0:
        raise MeasurementError("the input path's first response sample must be positive")
    scale = max(abs(value) for value in target) or 1.0
    source = []
    for index in range(len(target)):
        carried = sum(response[lag] * source[index - lag] for lag in range(1, len(response)) if index - lag >= 0)
        value = (target[index] - carried) / response[0]
        if abs(value) > limit * scale:
            raise MeasurementError(f"shaping diverges at cycle {index}: the input path is not minimum phase")
        source.append(value)
    return source


def convolve(source, response):
    """Samples of the input path's output, target[k] at the sample after step k."""
    return [
        sum(response[lag] * source[index - lag] for lag in range(len(response)) if index - lag >= 0)
        for index in range(len(source))
    ]


# ==============================================================================
# Source for ngspice
# ==============================================================================
def pwl_points(values, period, start, edge):
    """Time and value pairs of a source stepped once a cycle."""
    points = [(0.0, 0.0)]
    level = 0.0
    for index, value in enumerate(values):
        time = start + index * period
        points.append((time, level))
        points.append((time + edge, value))
        level = value
    return points


def pwl_source(name, node, points):
    lines = [f"{name} {node} 0 pwl("]
    lines += [f"+ {time:.6e} {value:.6e}" for time, value in points]
    lines.append("+ )")
    return "\n".join(lines) + "\n"
