# ------------------------------------------------------------------------------
# test_injection.py : seeded noise sequence and input-path shaping
# ------------------------------------------------------------------------------
import math

import pytest

from maziq.injection import convolve, paired_sequence, pwl_points, shape
from maziq.measure import MeasurementError


# ==============================================================================
# Paired sequence
# ==============================================================================
def test_sequence_repeats_with_its_seed():
    assert paired_sequence(7, 100, 450) == paired_sequence(7, 100, 450)
    assert paired_sequence(7, 100, 450) != paired_sequence(8, 100, 450)


@pytest.mark.parametrize("start", [0, 1, 37, 99, 150])
def test_every_window_holds_its_pairs(start):
    values = paired_sequence(3, 100, 600)
    window = values[start:start + 200]
    assert abs(sum(window)) < 1e-9
    assert sorted(round(value, 12) for value in window) == sorted(round(-value, 12) for value in window)


def test_sequence_has_unit_rms():
    values = paired_sequence(5, 64, 128)
    assert math.sqrt(sum(value * value for value in values) / len(values)) == pytest.approx(1.0)


def test_neighbours_are_nearly_uncorrelated():
    values = paired_sequence(11, 100, 200)
    lag_one = sum(values[index] * values[index + 1] for index in range(199)) / 199
    assert abs(lag_one) < 0.25


# ==============================================================================
# Shaping
# ==============================================================================
def two_pole(first_share, pole, length=48):
    """A sampled low-pass whose first sample is small, as at ss_cold."""
    return [first_share] + [(1 - pole) * pole ** (lag - 1) for lag in range(1, length)]


@pytest.mark.parametrize("first_share", [0.12, 0.088])
def test_shaping_inverts_the_path_in_steady_state(first_share):
    response = two_pole(first_share, 0.816)
    period = paired_sequence(1, 64, 128)
    source = shape(period, response) * 4
    output = convolve(source, response)
    steady = output[256:]
    assert max(abs(a - b) for a, b in zip(steady, period * 2)) < 1e-6


def test_shaping_refuses_a_path_that_removes_a_frequency():
    with pytest.raises(MeasurementError):
        shape(paired_sequence(1, 64, 128), [0.5, 0.5])
    with pytest.raises(MeasurementError):
        shape(paired_sequence(1, 4, 8), [0.1] * 9)
    with pytest.raises(MeasurementError):
        shape(paired_sequence(1, 1, 2), [0.5, 0.499])


# ==============================================================================
# Source
# ==============================================================================
def test_source_steps_once_a_cycle():
    points = pwl_points([1.0, -2.0], 25e-9, 5e-9, 1e-10)
    expected = [(0.0, 0.0), (5e-9, 0.0), (5.1e-9, 1.0), (30e-9, 1.0), (30.1e-9, -2.0)]
    assert [time for time, _ in points] == pytest.approx([time for time, _ in expected])
    assert [value for _, value in points] == [value for _, value in expected]
