# ------------------------------------------------------------------------------
# test_model.py : behavioural model, known answers and refusals
# ------------------------------------------------------------------------------
import math
import os
import sys

import numpy as np
import pytest
from scipy.stats import norm

from maziq import model
from maziq.measure import MeasurementError
from maziq.sequencer import CALIBRATE, MEASURE, Sequencer

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import model as model_bench  # noqa: E402

LEVEL = 0.96
SIGMA = 400e-6


def gear(up, down, rate=4e-4):
    return model.Gear(model.Move(up, rate, LEVEL), model.Move(-down, rate, LEVEL))


def parameters(**changes):
    values = dict(sigma=SIGMA, a_cal=0.3, offset=-0.021, preset_level=LEVEL,
                  coarse=gear(800e-6, 820e-6), fine=gear(190e-6, 150e-6))
    values.update(changes)
    return model.Parameters(**values)


# ==============================================================================
# Known-answer CDF slopes, calibration off
# ==============================================================================
def open_loop(offset, drop, windows=20, runs=200, seed=3):
    still = gear(0.0, 0.0, rate=0.0)
    values = parameters(offset=offset, coarse=still, fine=still)
    return model.simulate(values, runs, windows, seed, drop=drop)


@pytest.mark.parametrize("offset", [0.0, 150e-6, -300e-6])
def test_open_loop_count_follows_the_cdf(offset):
    result = open_loop(offset, drop=0.0)
    cycles = 20 * 200
    expected = cycles * (2 * norm.cdf(offset / SIGMA) - 1)
    spread = math.sqrt(cycles * (1 - (2 * norm.cdf(offset / SIGMA) - 1) ** 2) / len(result.counts))
    assert abs(np.mean(result.counts) - expected) < 4 * spread


@pytest.mark.parametrize("offset", [0.0, 250e-6])
def test_open_loop_gain_is_the_cdf_slope(offset):
    cycles = 20 * 200
    slope = 2 * cycles * norm.pdf(offset / SIGMA) / SIGMA
    result = open_loop(offset, drop=0.0)
    assert np.allclose(result.gain, slope, rtol=1e-9)

    # the same seeds at +/-20 uV share every draw, so the count difference is the slope
    step = 20e-6
    above = open_loop(offset, drop=step).counts
    below = open_loop(offset, drop=-step).counts
    measured = np.mean(above - below) / (2 * step)
    assert measured == pytest.approx(slope, rel=0.08)


def test_positive_drop_gives_positive_count():
    assert np.mean(open_loop(0.0, drop=200e-6).counts) > 0
    assert np.mean(open_loop(0.0, drop=-200e-6).counts) < 0


def test_thesis_setting_without_pumps_has_the_cdf_slope():
    offset, cycles = 100e-6, 400_000
    result = model.thesis(0.0, 0.0, offset, SIGMA, 200, 200, 0, cycles, seed=5)
    measured_cycles = cycles // 2
    assert result["measured"] == measured_cycles
    assert result["slope"] == pytest.approx(2 * measured_cycles * norm.pdf(offset / SIGMA) / SIGMA, rel=1e-9)
    expected = measured_cycles * (2 * norm.cdf(offset / SIGMA) - 1)
    assert abs(result["count"] - expected) < 4 * math.sqrt(measured_cycles)


def test_thesis_unequal_steps_bias_the_count():
    # the loop settles where ones and zeros balance the steps, p = down / (up + down)
    result = model.thesis(84e-6, 47e-6, 37e-3, 500e-6, 200, 200, 1000, 200_000, seed=1)
    measured = (200_000 - 1000) // 2
    expected = measured * (2 * 47 / (84 + 47) - 1)
    assert result["count"] == pytest.approx(expected, rel=0.03)


# ==============================================================================
# Pump steps
# ==============================================================================
def test_fit_moves_toward_the_source_level():
    levels = [LEVEL - 0.03, LEVEL, LEVEL + 0.03]
    up = model.Move.fit(levels, [205e-6, 191e-6, 177e-6], LEVEL)
    down = model.Move.fit(levels, [-135e-6, -147e-6, -160e-6], LEVEL)
    assert up.move(LEVEL) > 0 and up.move(LEVEL + 0.1) < up.move(LEVEL)
    assert down.move(LEVEL) < 0 and abs(down.move(LEVEL - 0.1)) < abs(down.move(LEVEL))
    assert up.source > LEVEL > down.source


def test_up_request_raises_vcp_and_lowers_vcn():
    sensor = model.Sensor(parameters(), runs=2, seed=1)
    values = sensor.p
    sensor.request = (np.array([True, False]), np.array([False, True]), np.array([True, True]))
    sensor._pump(np.ones(2, bool))
    assert sensor.vcp[0] == pytest.approx(LEVEL + values.coarse.up.move(LEVEL))
    assert sensor.vcn[0] == pytest.approx(LEVEL + values.coarse.down.move(LEVEL))
    assert sensor.vcp[0] > LEVEL > sensor.vcn[0]
    assert sensor.vcp[1] < LEVEL < sensor.vcn[1]


def test_up_request_raises_the_effective_input():
    sensor = model.Sensor(parameters(), runs=1, seed=1)
    before = sensor.effective(0.0, np.zeros(1), np.zeros(1), np.zeros(1, bool))
    sensor.request = (np.ones(1, bool), np.zeros(1, bool), np.zeros(1, bool))
    sensor._pump(np.ones(1, bool))
    assert sensor.effective(0.0, np.zeros(1), np.zeros(1), np.zeros(1, bool)) > before


# ==============================================================================
# Use of the sequencer
# ==============================================================================
def test_requests_follow_the_sequencer_with_one_cycle_latency():
    values = parameters(sigma=0.0, offset=-0.004)
    sensor = model.Sensor(values, runs=1, seed=2)
    reference = Sequencer(1)
    active = np.ones(1, bool)
    events = 0
    for cycle in range(400):
        white, path = sensor.supply.next(1)
        pending = tuple(value.copy() for value in sensor.request)
        before = (sensor.vcp.copy(), sensor.vcn.copy())
        preset = bool(sensor.sequencer.pre[0])
        sensor.step(white[0], path[0], active, test_en=cycle >= 6, in_reset=cycle < 4)
        if cycle < 4:
            continue
        reference.fall(sensor.dec, test_en=cycle >= 6)
        assert reference.mode[0] == sensor.sequencer.mode[0]
        assert (reference.up[0], reference.dn[0]) == (sensor.request[0][0], sensor.request[1][0])
        if preset:
            continue
        expected_p = before[0] + sensor._event(before[0], pending[0], pending[1], pending[2])
        expected_n = before[1] + sensor._event(before[1], pending[1], pending[0], pending[2])
        assert sensor.vcp[0] == expected_p[0] and sensor.vcn[0] == expected_n[0]
        events += int(pending[0][0] or pending[1][0])
    assert events > 20
    assert sensor.sequencer.done[0]


def test_noiseless_start_up_nulls_the_offset():
    values = parameters(sigma=0.0)
    settle, coarse = model.Sensor(values, runs=1, seed=0).start()
    # 21 mV at about 480 uV a coarse event, then the 128-cycle first fine window
    assert 40 < coarse[0] < 60
    assert settle[0] == pytest.approx(coarse[0] + 130, abs=8)


@pytest.mark.parametrize("clamped, connected, expected", [(0.0, 500e-6, 500e-6), (500e-6, 500e-6, 0.0), (500e-6, 0.0, -500e-6)])
def test_calibration_nulls_the_clamped_shift_only(clamped, connected, expected):
    values = parameters(sigma=0.0, clamped_shift=clamped, connected_shift=connected)
    sensor = model.Sensor(values, runs=4, seed=0)
    sensor.start()
    _, _, offset = sensor.measure()
    # one fine event of both pumps is about 100 uV at the input
    assert np.all(np.abs(offset - expected) < 120e-6)


def test_step_resolution_is_wider_than_one_reading():
    values = parameters(fine=gear(40e-6, 40e-6))
    result = model.resolution(values, seeds=8, segments=107, seed=5)
    assert result["step_resolution"] > 0
    assert 0.5 < result["step_resolution"] / (math.sqrt(2) * result["resolution"]) < 2


def test_odd_seed_count_is_refused():
    with pytest.raises(MeasurementError):
        model.resolution(parameters(), seeds=5)


def test_bulk_window_equals_stepped_window():
    values = parameters(k_ps=0.01, leak=model.Move(-3e-9, 1e-6, LEVEL), path_taps=(0.002, -0.001, 0.0005), path_lead=1)
    bulk = model.Sensor(values, runs=16, seed=9)
    stepped = model.Sensor(values, runs=16, seed=9)
    bulk.start()
    stepped.start()
    bulk.measure(drop=30e-6)
    stepped.cycles(200, drop=30e-6)
    assert np.all(bulk.sequencer.mode == CALIBRATE)
    for name, value in model._registers(stepped.sequencer).items():
        assert np.array_equal(getattr(bulk.sequencer, name), value), name
    assert np.array_equal(bulk.dec, stepped.dec)
    assert np.array_equal(bulk.vcp, stepped.vcp) and np.array_equal(bulk.vcn, stepped.vcn)


def test_advance_measurement_equals_falls():
    generator = np.random.default_rng(4)
    bulk, stepped = Sequencer(8), Sequencer(8)
    for sequencer in (bulk, stepped):
        while not np.all(sequencer.mode == MEASURE):
            sequencer.fall(np.arange(8) % 2 == sequencer.cycle % 2)
    stepped.__dict__.update({name: value.copy() for name, value in model._registers(bulk).items()})
    for _ in range(2):
        decisions = generator.random((200, 8)) < 0.6
        model.advance_measurement(bulk, decisions)
        for row in decisions:
            stepped.fall(row)
        for name, value in model._registers(stepped).items():
            assert np.array_equal(getattr(bulk, name), value), name
        for _ in range(200):
            bulk.fall(np.zeros(8, bool))
            stepped.fall(np.zeros(8, bool))


# ==============================================================================
# Refusals
# ==============================================================================
def test_garbled_window_is_refused():
    sequencer = Sequencer(2)
    with pytest.raises(MeasurementError):
        model.advance_measurement(sequencer, np.zeros((200, 2), bool))
    sequencer.mode[:] = MEASURE
    sequencer.test_sync[:] = True
    with pytest.raises(MeasurementError):
        model.advance_measurement(sequencer, np.zeros((199, 2), bool))


@pytest.mark.parametrize("changes", [{"sigma": float("nan")}, {"sigma": -1e-4}, {"a_cal": 0.0}, {"offset": float("inf")}])
def test_bad_parameters_are_refused(changes):
    with pytest.raises(MeasurementError):
        parameters(**changes)


def test_unfinished_start_up_is_refused():
    still = gear(0.0, 0.0, rate=0.0)
    with pytest.raises(MeasurementError):
        model.Sensor(parameters(sigma=0.0, coarse=still, fine=still), runs=1, seed=0).start(limit=3000)


def test_fit_refuses_a_missing_step():
    with pytest.raises(MeasurementError):
        model.Move.fit([0.9, 1.0], [1e-4, float("nan")], 0.95)


PUMP_LOG = "\n".join(f"{name} = 0.5" for name in model_bench.PUMP_FIGURES + model_bench.PUMP_READINGS)


def test_pump_log_reads_whole():
    assert model_bench.read_pump(PUMP_LOG)["a_cal"] == 0.5


@pytest.mark.parametrize("garble", [("a_cal = 0.5", "a_cal = 0.5x"), ("hold_mid_v = 0.5", ""), ("cm1 = 0.5", "cm1 = nan")])
def test_garbled_pump_log_is_refused(garble):
    with pytest.raises(MeasurementError):
        model_bench.read_pump(PUMP_LOG.replace(*garble))


def test_noise_log_without_the_estimate_is_refused():
    with pytest.raises(MeasurementError):
        model_bench.read_noise("correction_mv = 1.2\nreservoir_level_v = 0.9\n")


def test_steps_that_rise_away_from_the_source_are_refused():
    readings = {name: 0.9 for name in model_bench.PUMP_READINGS}
    for gear_name in "cf":
        for side, shift in zip("lmh", (-0.03, 0.0, 0.03)):
            # up groups that move the reservoir down
            readings[f"{gear_name}{side}0"] = 0.9 + shift
            readings[f"{gear_name}{side}1"] = 0.9 + shift - 1e-3
            readings[f"{gear_name}{side}2"] = 0.9 + shift - 2e-3
    pumps = {**readings, "a_cal": 0.3, "drift_hi_uv": 0.0, "drift_mid_uv": 0.0, "drift_lo_uv": 0.0,
             "hold_hi_v": 0.93, "hold_mid_v": 0.9, "hold_lo_v": 0.87}
    noise = {"noise_uv": 400.0, "balance_correction_mv": 0.0}
    with pytest.raises(MeasurementError):
        model_bench.parameters(noise, pumps, {"k_ps": 0.0}, ())


# ==============================================================================
# Command line
# ==============================================================================
ARGUMENTS = ["--pump-up", "84e-6", "--pump-down", "47e-6", "--offset", "37e-3", "--noise", "500e-6",
             "--measure", "200", "--calibrate", "200", "--initial", "1000", "--cycles", "20000", "--seed", "1"]


def test_command_line_prints_three_figures(capsys):
    assert model.main(ARGUMENTS) == 0
    names = [line.split(" = ")[0] for line in capsys.readouterr().out.splitlines()]
    assert names == ["gain_counts_per_uv", "slope_counts_per_uv", "output_offset_counts", "calibration_sigma_uv"]


@pytest.mark.parametrize("change", [("--noise", None), ("--noise", "half"), ("--noise", "-5e-4"), ("--cycles", "1000"),
                                    ("--measure", "2.5"), ("--offset", "nan")])
def test_command_line_refuses_bad_parameters(change):
    name, value = change
    arguments = list(ARGUMENTS)
    index = arguments.index(name)
    if value is None:
        del arguments[index:index + 2]
    else:
        arguments[index + 1] = value
    with pytest.raises(SystemExit) as stop:
        model.main(arguments)
    assert stop.value.code != 0
