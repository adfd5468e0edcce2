# ------------------------------------------------------------------------------
# test_measure.py : known answers for the count conversion
# ------------------------------------------------------------------------------
import math

import pytest

from maziq.measure import MeasurementError, decision_threshold, offset_from_count, read_figures, shim_reversal, unsafe_reversals, whole_count


# known answers
def test_one_sigma_count():
    # Phi(1) = 0.841345, so 200 decisions at one sigma give C = 200 (2 Phi - 1) = 136.5
    offset, bounded = offset_from_count(136, 200, 350e-6)
    assert offset == pytest.approx(350e-6 * 0.99416, rel=2e-3)
    assert not bounded


def test_small_count_is_not_linear_reading():
    # the C/G reading sigma C / (0.798 N) of the same count is about 1.17 times too low
    offset, _ = offset_from_count(136, 200, 1.0)
    linear = 136 / (0.798 * 200)
    assert offset / linear == pytest.approx(1.167, rel=1e-2)


def test_factor_of_two_in_sigma_is_seen():
    single, _ = offset_from_count(50, 200, 1e-3)
    double, _ = offset_from_count(50, 200, 2e-3)
    assert double == pytest.approx(2 * single)
    assert single == pytest.approx(1e-3 * 0.318639, rel=1e-4)


def test_sign_follows_count():
    positive, _ = offset_from_count(40, 200, 1.0)
    negative, _ = offset_from_count(-40, 200, 1.0)
    assert positive > 0 > negative
    assert positive == pytest.approx(-negative)
    assert positive == pytest.approx(0.253347, rel=1e-4)


def test_zero_count_is_zero():
    assert offset_from_count(0, 200, 1.0) == (0.0, False)


def test_full_count_is_a_bound():
    offset, bounded = offset_from_count(-200, 200, 1.0)
    assert bounded
    assert offset == pytest.approx(-NormalDistInv(1 - 0.5 / 200))


def NormalDistInv(p):
    from statistics import NormalDist
    return NormalDist().inv_cdf(p)


# garbled or missing counts
@pytest.mark.parametrize("count, cycles", [(201, 200), (-201, 200), (3, 200), (10, 0), (1.5, 200)])
def test_impossible_counts_fail(count, cycles):
    with pytest.raises(MeasurementError):
        offset_from_count(count, cycles, 1.0)


@pytest.mark.parametrize("sigma", [0.0, -1.0, math.nan, math.inf])
def test_bad_sigma_fails(sigma):
    with pytest.raises(MeasurementError):
        offset_from_count(10, 200, sigma)


def test_missing_figure_fails():
    figures = read_figures("first_window_cycles = 200\n")
    with pytest.raises(MeasurementError):
        whole_count(figures, "first_window_count")


def test_garbled_figure_fails():
    figures = read_figures("first_window_count = 1x7\nfirst_window_count_x = 3\n")
    with pytest.raises(MeasurementError):
        whole_count(figures, "first_window_count")


def test_fractional_count_fails():
    figures = read_figures("first_window_count = 12.5\n")
    with pytest.raises(MeasurementError):
        whole_count(figures, "first_window_count")


def test_last_value_wins():
    figures = read_figures("a = 1\nnoise\nb = 2e-3\na = 3\n")
    assert figures == {"a": 3.0, "b": 2e-3}


# ==============================================================================
# Decision threshold
# ==============================================================================
def test_threshold_of_a_clean_split():
    inputs = [-30e-6, -10e-6, 5e-6, 20e-6, 40e-6]
    threshold, wrong, span = decision_threshold(inputs, [0, 0, 1, 1, 1])
    assert threshold == pytest.approx(-2.5e-6)
    assert wrong == 0
    assert span == pytest.approx(15e-6)


def test_threshold_sign_follows_the_decisions():
    inputs = [-30e-6, -10e-6, 5e-6, 20e-6, 40e-6]
    high, _, _ = decision_threshold(inputs, [0, 0, 0, 1, 1])
    low, _, _ = decision_threshold(inputs, [0, 1, 1, 1, 1])
    assert high == pytest.approx(12.5e-6)
    assert low == pytest.approx(-20e-6)


def test_threshold_ignores_input_order():
    inputs = [40e-6, -10e-6, 20e-6, -30e-6, 5e-6]
    decisions = [1, 0, 1, 0, 0]
    threshold, wrong, span = decision_threshold(inputs, decisions)
    reverse, wrong_reverse, span_reverse = decision_threshold(inputs[::-1], decisions[::-1])
    assert threshold == pytest.approx(12.5e-6) == reverse
    assert wrong == wrong_reverse == 0
    assert span == pytest.approx(15e-6) == span_reverse


def test_threshold_counts_wrong_side_decisions():
    inputs = [-40e-6, -20e-6, -5e-6, 5e-6, 20e-6, 40e-6]
    threshold, wrong, span = decision_threshold(inputs, [0, 1, 0, 1, 0, 1])
    assert wrong == 2
    assert -20e-6 < threshold < 20e-6
    assert span == pytest.approx(80e-6)


def test_tied_splits_span_the_whole_range():
    # splits between -20 and 5 uV and between 20 and 40 uV each leave one decision wrong
    inputs = [-40e-6, -20e-6, 5e-6, 20e-6, 40e-6]
    threshold, wrong, span = decision_threshold(inputs, [0, 0, 1, 0, 1])
    assert wrong == 1
    assert span == pytest.approx(60e-6)
    assert threshold == pytest.approx(10e-6)


def test_tie_is_not_broken_toward_zero():
    # equally good splits below -30 uV and above -3 uV: the middle of the
    # whole range, not the split nearest zero
    inputs = [-80e-6, -57e-6, -30e-6, -3e-6, 10e-6, 40e-6]
    threshold, wrong, span = decision_threshold(inputs, [0, 0, 1, 0, 1, 1])
    assert wrong == 1
    assert span == pytest.approx(67e-6)
    assert threshold == pytest.approx(-23.5e-6)


def test_threshold_of_decisions_that_all_agree_fails():
    with pytest.raises(MeasurementError):
        decision_threshold([-1e-6, 0.0, 1e-6], [1, 1, 1])


@pytest.mark.parametrize(
    "inputs, decisions",
    [
        ([0.0, 1e-6], [0]),
        ([], []),
        ([0.0, float("nan")], [0, 1]),
        ([0.0, 1e-6], [0, 2]),
        ([0.0, 1e-6], [0, "1"]),
    ],
)
def test_threshold_refuses_garbled_windows(inputs, decisions):
    with pytest.raises(MeasurementError):
        decision_threshold(inputs, decisions)


# time reversals of the co-simulation
def test_reversal_line_is_read():
    line = "Error: time reversal (7.139619e-06->7.139486474e-06) in Icarus Shim VPI!"
    ahead, back = shim_reversal(line)
    assert ahead == pytest.approx(7.139619e-06)
    assert ahead - back == pytest.approx(132.5e-12, rel=1e-3)
    assert shim_reversal("Error: something else") is None


def test_reversal_forward_is_an_error():
    with pytest.raises(MeasurementError):
        shim_reversal("Error: time reversal (1e-06->2e-06) in Icarus Shim VPI!")


def test_reversal_with_a_clock_edge_inside_is_unsafe():
    # clock rising at 10 ns through 0.9 V; a reversal from 10.05 back to 9.9 ns holds it
    time = [0.0, 9.95e-9, 10.05e-9, 20e-9]
    clock = [0.0, 0.0, 1.8, 1.8]
    quiet = [0.0, 0.0, 0.0, 0.0]
    assert unsafe_reversals([(10.05e-9, 9.9e-9)], time, [clock, quiet], 0.9, 100e-12) == [(10.05e-9, 9.9e-9)]
    # the same reversal 5 ns later crosses no edge
    assert unsafe_reversals([(15.05e-9, 14.9e-9)], time, [clock, quiet], 0.9, 100e-12) == []
    # an edge just outside the interval, within the margin, still counts
    assert unsafe_reversals([(9.96e-9, 9.9e-9)], time, [clock], 0.9, 100e-12) == [(9.96e-9, 9.9e-9)]


def test_reversal_outside_the_waveform_is_unsafe():
    time = [0.0, 10e-9]
    assert unsafe_reversals([(12e-9, 11e-9)], time, [[0.0, 0.0]], 0.9, 100e-12) == [(12e-9, 11e-9)]
