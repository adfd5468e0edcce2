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
def one_pole(pole, delay_share, length=12):
    first = 1 - pole ** delay_share
    return [first] + [(1 - pole) * pole ** (lag - 1 + delay_share) for lag in range(1, length)]


def test_shaping_inverts_the_path():
    response = one_pole(0.78, 0.8)
    target = paired_sequence(1, 50, 300)
    output = convolve(shape(target, response), response)
    assert max(abs(a - b) for a, b in zip(output, target)) < 1e-9


def test_shaping_refuses_a_path_it_cannot_invert():
    with pytest.raises(MeasurementError):
        shape([1.0, 0.0, 0.0], [0.0, 1.0])
    with pytest.raises(MeasurementError):
        shape(paired_sequence(1, 50, 300), [0.1, 1.0, 0.5])


# ==============================================================================
# Source
# ==============================================================================
def test_source_steps_once_a_cycle():
    points = pwl_points([1.0, -2.0], 25e-9, 5e-9, 1e-10)
    expected = [(0.0, 0.0), (5e-9, 0.0), (5.1e-9, 1.0), (30e-9, 1.0), (30.1e-9, -2.0)]
    assert [time for time, _ in points] == pytest.approx([time for time, _ in expected])
    assert [value for _, value in points] == [value for _, value in expected]
