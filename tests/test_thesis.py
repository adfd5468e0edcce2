# ------------------------------------------------------------------------------
# test_thesis.py : model in the thesis's setting against its Table I
# ------------------------------------------------------------------------------
import numpy as np
import pytest
from scipy.stats import norm

from maziq import model

# Gains of Table I in counts per uV per 1M measured cycles, from "A Behavioral
# Model of a Built-in Current Sensor for IDDQ Testing", Section 7.7, for the
# basic model (84 and 47 uV pump steps, 37 mV offset, 200 and 200 cycle
# windows) at 1, 2, 4 and 7 times its 500 uV comparator noise.
TABLE_GAIN = {1: 1050, 2: 664, 4: 360, 7: 208}
BASIC = dict(pump_up=84e-6, pump_down=47e-6, offset=37e-3, measure=200, calibrate=200, initial=1000, cycles=400_000, seed=1)


def gain(noise):
    return model.thesis_figures(model.thesis(noise=noise, **BASIC))["gain_counts_per_uv"]


@pytest.mark.parametrize("factor", sorted(TABLE_GAIN))
def test_gain_follows_table_i_within_15_percent(factor):
    assert gain(factor * 500e-6) == pytest.approx(TABLE_GAIN[factor], rel=0.15)


def test_fitted_gain_falls_slower_than_the_noise_rises():
    # the slope at zero falls as 1 / noise, the line through +/-1 mV does not
    low, high = (model.thesis(noise=noise, **BASIC) for noise in (500e-6, 3500e-6))
    assert low["slope"] / high["slope"] == pytest.approx(7, rel=0.1)
    assert 4.5 < low["gain"] / high["gain"] < 5.5


def test_fitted_gain_is_the_line_through_the_cdf():
    # no pumps and no offset: the counts at the swept inputs follow 2 Phi(v / sigma) - 1
    sigma, cycles = 500e-6, 400_000
    result = model.thesis(0.0, 0.0, 0.0, sigma, 200, 200, 0, cycles, seed=3)
    inputs = np.linspace(-model.THESIS_INPUT_SPAN, model.THESIS_INPUT_SPAN, model.THESIS_INPUT_POINTS)
    expected = np.polyfit(inputs, result["measured"] * (2 * norm.cdf(inputs / sigma) - 1), 1)[0]
    assert result["gain"] == pytest.approx(expected, rel=0.02)
    assert result["gain"] < 0.8 * result["slope"]
