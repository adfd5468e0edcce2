# ------------------------------------------------------------------------------
# injection.py : seeded comparator noise for transient benches
# ------------------------------------------------------------------------------
import math
import random
from statistics import NormalDist

import numpy as np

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
def shape(period, response, limit=100.0):
    """One period of source steps whose periodic response is period itself.

    response[i] is the sampled input-path output i samples after a source step
    of one cycle and unit height, beginning with the first sample after the
    step, so period[k] appears at the first sample after source step k. The
    input path's sampled response has a zero outside the unit circle at some
    corners, so no causal recursion inverts it. The source is periodic and
    known in advance, and the division is done on the period's own frequency
    grid, which gives the stable, two-sided inverse. The source is refused
    when it would exceed limit times the noise, where the input path would
    no longer be linear.
    """
    length = len(period)
    if len(response) > length:
        raise MeasurementError("the response is longer than the noise period")
    gain = np.fft.rfft(np.asarray(response, dtype=float), length)
    if np.min(np.abs(gain)) < 1e-9 * np.max(np.abs(gain)):
        raise MeasurementError("the input path removes a frequency of the noise period")
    target = np.asarray(period, dtype=float)
    source = np.fft.irfft(np.fft.rfft(target) / gain, length)
    if np.std(source) > limit * np.std(target):
        raise MeasurementError(f"the source would be {np.std(source) / np.std(target):.0f} times the noise it makes")
    return [float(value) for value in source]


def convolve(source, response):
    """Samples of the input path's output, source step k reaching sample k + 1 + i."""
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
