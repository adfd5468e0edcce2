#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model.py : block parameters and modelled resolution at a corner
# ------------------------------------------------------------------------------
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.getcwd())
sys.path.insert(0, os.path.join(os.getcwd(), "benches"))

import transient
from maziq import model
from maziq.measure import MeasurementError, read_figures, require

PATH_GRID = 64             # points of the clock's frequency grid
PATH_LEAD = 8              # taps of the sampled path response ahead of the sample
SEEDS = 30
SEGMENTS = 107
MODEL_SEED = 7
PUMP_EVENTS = 8            # requests in each group of the pump deck


# ==============================================================================
# Block simulations
# ==============================================================================
def plain(run, path, **extra):
    """A plain deck with the sign-off header and netlist after its title."""
    title, _, body = run.render(path, **extra).partition("\n")
    return f"{title}\n.include {run.tokens['$SIGNOFF_HEADER']}\n.include {run.tokens['$SIGNOFF_NETLIST']}\n{body}"


def comparator_noise(run):
    return read_noise(run.simulate("noise", plain(run, "benches/noise.sp")))


def read_noise(log):
    figures = read_figures(log)
    return {
        "noise_uv": require(figures, "vn_in_uv"),
        "balance_correction_mv": require(figures, "correction_mv"),
        "noise_reservoir_level_v": require(figures, "reservoir_level_v"),
    }


PUMP_FIGURES = ["a_cal", "a_cal_chord", "held_d_mv", "vpre_v", "held_level_v", "span_v",
                "drift_hi_uv", "drift_mid_uv", "drift_lo_uv", "drift_input_uv", "hold_hi_v", "hold_mid_v", "hold_lo_v",
                "coarse_input_d0_uv", "coarse_input_held_uv", "fine_input_d0_uv", "fine_input_held_uv"]
PUMP_READINGS = [f"{gear}{level}{index}" for gear in "cf" for level in "mhl" for index in range(3)]


def pump(run):
    return read_pump(run.simulate("pump", plain(run, "benches/pump.sp")))


def read_pump(log):
    figures = read_figures(log)
    return {name: require(figures, name) for name in PUMP_FIGURES + PUMP_READINGS}


def input_path(run):
    """Sampled response of inp - inn to VDD noise that is white to half the clock rate."""
    run.simulate("model_path", run.render("benches/model_path.sp"))
    table = run.table("model_path.dat")
    frequency = table["frequency"]
    grid = np.arange(PATH_GRID // 2 + 1) * model.CLOCK_HZ / PATH_GRID
    if len(frequency) != len(grid) or np.max(np.abs(frequency - grid)) > 1.0:
        raise MeasurementError("the input path response is not on the clock's frequency grid")
    response = table["response_re"] + 1j * table["response_im"]

    # two-sided spectrum, real at half the clock rate
    spectrum = np.concatenate([response, np.conj(response[-2:0:-1])])
    spectrum[PATH_GRID // 2] = spectrum[PATH_GRID // 2].real
    taps = np.roll(np.fft.ifft(spectrum).real, PATH_LEAD)
    return taps, float(np.abs(response[0])), float(np.abs(response).max())


def mode_shift(run):
    """Sampled-input shifts, clamped and connected, noise off, at this corner and sample."""
    figures = transient.modeshift_figures(run)
    return {name: figures[name] for name in ("clamped_mean_uv", "connected_mean_uv", "mode_shift_signed_uv")}


def supply_coupling(run, level, held):
    shift = transient.shift_lines(run, "inp", instance="xcmp")
    log = run.simulate("model_kps", run.render("benches/model_kps.sp", SHIFT=shift, LEVEL=f"{level:.6f}", HELD=f"{held:.6f}"))
    figures = read_figures(log)
    transient.check_shift(figures)
    return {name: require(figures, name) for name in ["k_ps", "trip_low_uv", "trip_high_uv"]}


# ==============================================================================
# Parameters of the model
# ==============================================================================
def gear_moves(readings, gear):
    """Up and down moves of one reservoir per event, at the level of each group's middle."""
    levels_up, ups, levels_down, downs = [], [], [], []
    for side in "lmh":
        start, top, end = (readings[f"{gear}{side}{index}"] for index in range(3))
        levels_up.append((start + top) / 2)
        ups.append((top - start) / PUMP_EVENTS)
        levels_down.append((top + end) / 2)
        downs.append((end - top) / PUMP_EVENTS)
    return levels_up, ups, levels_down, downs


def preset_level(pumps):
    """Level of the middle reservoirs after their preset.

    The bias block's vpre sags while the pump deck runs (18 mV at ss_cold),
    so the level is read from the reservoirs themselves.
    """
    return (pumps["cm0"] + pumps["fm0"]) / 2


def parameters(noise, pumps, coupling, taps, shifts=None):
    level = preset_level(pumps)
    a_cal = pumps["a_cal"]
    gears = {}
    for gear, name in (("c", "coarse"), ("f", "fine")):
        levels_up, ups, levels_down, downs = gear_moves(pumps, gear)
        up = model.Move.fit(levels_up, ups, level)
        down = model.Move.fit(levels_down, downs, level)
        if up.rate <= 0 or down.rate <= 0 or up.at_reference <= 0 or down.at_reference >= 0:
            raise MeasurementError(f"the {name} steps do not fall toward their source levels ({up}, {down})")
        gears[name] = model.Gear(up, down)

    # leakage per cycle of the fine reservoirs held 200 cycles at the three held levels
    hold_levels = [pumps[f"hold_{side}_v"] for side in ("lo", "mid", "hi")]
    hold_moves = [pumps[f"drift_{side}_uv"] * 1e-6 / transient.WINDOW_CYCLES for side in ("lo", "mid", "hi")]
    leak = model.Move.fit(hold_levels, hold_moves, level)

    offset = -transient.PRE_OFFSET - a_cal * noise["balance_correction_mv"] * 1e-3
    shifts = shifts or {"clamped_mean_uv": 0.0, "connected_mean_uv": 0.0}
    return model.Parameters(
        sigma=noise["noise_uv"] * 1e-6, a_cal=a_cal, offset=offset, preset_level=level,
        coarse=gears["coarse"], fine=gears["fine"], leak=leak, k_ps=coupling["k_ps"],
        clamped_shift=shifts["clamped_mean_uv"] * 1e-6, connected_shift=shifts["connected_mean_uv"] * 1e-6,
        path_taps=tuple(float(tap) for tap in taps), path_lead=PATH_LEAD)


def tap_name(index):
    return f"path_tap_{index - PATH_LEAD:+03d}".replace("+", "p").replace("-", "m")


def parameters_from_log(text):
    """The model's parameters again from the figures that a bench run printed."""
    figures = read_figures(text)
    pick = lambda names: {name: require(figures, name) for name in names}
    noise = pick(["noise_uv", "balance_correction_mv", "noise_reservoir_level_v"])
    pumps = pick(PUMP_FIGURES + PUMP_READINGS)
    coupling = pick(["k_ps", "trip_low_uv", "trip_high_uv", "path_dc", "path_peak"])
    shifts = pick(["clamped_mean_uv", "connected_mean_uv", "mode_shift_signed_uv"])
    taps = [require(figures, tap_name(index)) for index in range(PATH_GRID)]
    return parameters(noise, pumps, coupling, taps, shifts)


def print_parameters(noise, pumps, coupling, taps, values, shifts):
    show = transient.print_figure
    for name, value in {**noise, **pumps, **coupling, **shifts}.items():
        show(name, value, "{:.6g}")
    show("pre_offset_mv", transient.PRE_OFFSET * 1e3)
    show("preset_level_v", values.preset_level, "{:.6g}")
    show("comparator_offset_mv", values.offset * 1e3, "{:.5g}")
    for name in ("coarse", "fine"):
        gear = getattr(values, name)
        show(f"{name}_up_at_vpre_uv", gear.up.at_reference * 1e6, "{:.5g}")
        show(f"{name}_up_rate", gear.up.rate, "{:.5g}")
        show(f"{name}_up_source_v", gear.up.source, "{:.5g}")
        show(f"{name}_down_at_vpre_uv", gear.down.at_reference * 1e6, "{:.5g}")
        show(f"{name}_down_rate", gear.down.rate, "{:.5g}")
        show(f"{name}_down_source_v", gear.down.source, "{:.5g}")
    show("leak_at_vpre_uv_per_cycle", values.leak.at_reference * 1e6, "{:.5g}")
    show("leak_slope_per_cycle", -values.leak.rate, "{:.5g}")
    for index, tap in enumerate(taps):
        show(tap_name(index), tap, "{:.5g}")
    show("supply_rms_mv", values.supply_rms * 1e3)
    show("supply_kps_uv", abs(values.k_ps) * values.supply_rms * 1e6)
    show("supply_path_uv", values.path_rms * 1e6)
    show("sigma_t_uv", values.total_noise * 1e6)


# ==============================================================================
# Bench
# ==============================================================================
def main():
    run = transient.Run()
    with ThreadPoolExecutor(max_workers=4) as pool:
        noise_job = pool.submit(comparator_noise, run)
        pump_job = pool.submit(pump, run)
        path_job = pool.submit(input_path, run)
        shift_job = pool.submit(mode_shift, run)
        noise, pumps, shifts = noise_job.result(), pump_job.result(), shift_job.result()
        taps, path_dc, path_peak = path_job.result()

    # the correction that calibration holds against the pre-offset
    held = transient.PRE_OFFSET / pumps["a_cal"] + noise["balance_correction_mv"] * 1e-3
    coupling = supply_coupling(run, preset_level(pumps), held)
    coupling["path_dc"] = path_dc
    coupling["path_peak"] = path_peak
    values = parameters(noise, pumps, coupling, taps, shifts)
    print_parameters(noise, pumps, coupling, taps, values, shifts)

    started = time.process_time()
    result = model.resolution(values, SEEDS, SEGMENTS, seed=(MODEL_SEED, run.seed))
    behaviour = time.process_time() - started

    show = transient.print_figure
    show("seeds", result["runs"], "{:d}")
    show("start_ups", result["start_ups"], "{:d}")
    show("measured_cycles", result["cycles"], "{:d}")
    show("gain_counts_per_uv", result["gain"] * 1e-6)
    show("count_mean", result["count_mean"])
    show("count_sigma", result["count_sigma"])
    show("window_offset_mean_uv", result["window_offset_mean"] * 1e6)
    show("window_offset_sigma_uv", result["window_offset_sigma"] * 1e6)
    show("settle_mean_cycles", result["settle_mean"])
    show("settle_max_cycles", result["settle_max"], "{:d}")
    show("offset_mean_uv", result["offset_mean"] * 1e6)
    show("offset_sigma_uv", result["offset_sigma"] * 1e6)
    show("offset_3sigma_uv", result["offset_3sigma"] * 1e6)
    show("resolution_uv", result["resolution"] * 1e6)
    show("resolution_step_uv", result["step_resolution"] * 1e6)

    # the same resolution from the windows' autocovariance, with far less scatter
    show("resolution_stationary_uv", result["stationary_resolution"] * 1e6)
    show("resolution_count_part_uv", result["count_resolution"] * 1e6)
    show("resolution_window_part_uv", result["residual_resolution"] * 1e6)
    show("window_correlation", result["window_correlation"], "{:.3f}")

    times = os.times()
    show("behaviour_cpu_s", behaviour, "{:.1f}")
    show("bench_cpu_s", times.user + times.system + times.children_user + times.children_system, "{:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasurementError, OSError, KeyError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
