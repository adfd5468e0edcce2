#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# sweeps.py : model sweeps in the thesis's setting and of MAZIQ
# ------------------------------------------------------------------------------
import argparse
import csv
import dataclasses
import os
import sys
from concurrent.futures import ProcessPoolExecutor

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.getcwd())
sys.path.insert(0, os.path.join(os.getcwd(), "benches"))

from maziq import model
from maziq.sequencer import Sequencer

COMMAND = "make sweeps (benches/sweeps.py)"
WORKERS = 2

# ==============================================================================
# Thesis setting, Section 7.1, beside Table I of Section 7.7
# ==============================================================================
# The base case of the behavioural model thesis, Section 7.1
BASE = {"pump_up": 84e-6, "pump_down": 47e-6, "offset": 37e-3, "noise": 500e-6,
        "measure": 200, "calibrate": 200, "initial": 1000, "cycles": 1000000, "seed": 1}

THESIS_SWEEPS = {
    "pump": ("pump step (uV, up and down equal)", [{"pump_up": step * 1e-6, "pump_down": step * 1e-6} for step in (5, 10, 20, 40, 84, 160)],
             lambda case: case["pump_up"] * 1e6),
    "window": ("measurement window (cycles, calibration window equal)", [{"measure": length, "calibrate": length} for length in (50, 100, 200, 400, 800)],
               lambda case: case["measure"]),
    "noise": ("comparator noise (uV rms)", [{"noise": noise * 1e-6} for noise in (125, 250, 500, 1000, 2000, 4000)],
              lambda case: case["noise"] * 1e6),
}

# Case, change from the base case, and Table I's gain, output offset and
# calibration sigma (behavioural model thesis, Section 7.7, Table I)
TABLE_I = [
    ("Basic model", {}, 1050, -141094, 109),
    ("84 uV pump", {"pump_down": 84e-6}, 1076, 352, 128),
    ("47 uV pump", {"pump_up": 47e-6}, 1088, 866, 80.1),
    ("1 uV pump", {"pump_up": 1e-6, "pump_down": 1e-6}, 1060, -92, 3.19),
    ("Offset 12 mV", {"offset": 12e-3}, 1050, -141110, 108),
    ("Offset 0", {"offset": 0.0}, 1018, -138890, 109),
    ("100MC-100CC", {"measure": 100, "calibrate": 100}, 1050, -138214, 94.5),
    ("500MC-500CC", {"measure": 500, "calibrate": 500}, 1052, -140604, 110),
    ("100MC-200CC", {"measure": 100, "calibrate": 200}, 1400, -91320, 98.3),
    ("200MC-100CC", {"measure": 200, "calibrate": 100}, 1431, -186003, 118),
    ("Noise 1.5 x", {"noise": 750e-6}, 826, -142010, 110),
    ("Noise 2 x", {"noise": 1000e-6}, 664, -139786, 123),
    ("Noise 3 x", {"noise": 1500e-6}, 468, -140854, 144),
    ("Noise 4 x", {"noise": 2000e-6}, 360, -140708, 183),
    ("Noise 5 x", {"noise": 2500e-6}, 290, -140450, 194),
    ("Noise 6 x", {"noise": 3000e-6}, 242, -140800, 220),
    ("Noise 7 x", {"noise": 3500e-6}, 208, -141432, 236),
    ("Best combination", {"pump_up": 1e-6, "pump_down": 1e-6, "offset": 12e-3, "calibrate": 100, "initial": 15000}, 1208, 2569, 3.64),
]


def thesis_sweep(name, output):
    label, changes, axis = THESIS_SWEEPS[name]
    rows = []
    for change in changes:
        case = dict(BASE, **change)
        figures = model.thesis_figures(model.thesis(**case))
        rows.append({"x": axis(case), **{key: round(value, 4) for key, value in figures.items()}})
    write_table(os.path.join(output, f"sweep_{name}.csv"), rows,
                f"behavioural model in the thesis's setting, 1M cycles, seed 1, swept: {label}")

    figure, gain_axes = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    gain_axes.grid(True, alpha=0.3)
    x = [row["x"] for row in rows]
    gain_axes.plot(x, [row["gain_counts_per_uv"] for row in rows], "o-", color="C0", label="fitted over +/-1 mV")
    gain_axes.plot(x, [row["slope_counts_per_uv"] for row in rows], "^:", color="C0", label="slope at zero")
    gain_axes.set_xscale("log")
    gain_axes.set_xlabel(label)
    gain_axes.set_ylabel("gain (counts/uV/1M measured cycles)", color="C0")
    gain_axes.legend(fontsize=7, loc="lower left")
    sigma_axes = gain_axes.twinx()
    sigma_axes.plot(x, [row["calibration_sigma_uv"] for row in rows], "s--", color="C1")
    sigma_axes.set_ylabel("calibration sigma (uV)", color="C1")
    save(figure, os.path.join(output, f"sweep_{name}.png"))


def table_i(output):
    rows = []
    for name, change, gain, offset, sigma in TABLE_I:
        figures = model.thesis_figures(model.thesis(**dict(BASE, **change)))
        rows.append({"case": name, "gain_counts_per_uv": round(figures["gain_counts_per_uv"]), "table_gain": gain,
                     "gain_error_pct": round(100 * (figures["gain_counts_per_uv"] / gain - 1), 1),
                     "slope_counts_per_uv": round(figures["slope_counts_per_uv"]),
                     "output_offset_counts": figures["output_offset_counts"], "table_offset": offset,
                     "calibration_sigma_uv": round(figures["calibration_sigma_uv"], 3), "table_sigma": sigma})
    write_table(os.path.join(output, "thesis_table_i.csv"), rows,
                "behavioural model in the thesis's setting beside Table I of the behavioural model thesis (Section 7.7), 1M cycles, seed 1")
    for row in rows:
        print(f"{row['case']:18s} {row['gain_counts_per_uv']:6d} {row['table_gain']:6d} {row['gain_error_pct']:+6.1f} % "
              f"{row['output_offset_counts']:9d} {row['table_offset']:9d} {row['calibration_sigma_uv']:7.3g} {row['table_sigma']:6g}")


# ==============================================================================
# MAZIQ model from a bench run's printed parameters
# ==============================================================================
CASES = "tests/cases/model_parameters_{corner}.txt"
CORNERS = ["tt", "ss_cold", "ff_hot"]

# Input-filter corner per corner (xmit bench, schematic, design notes 1.3)
FILTER_HZ = {"tt": 1.37e6, "ss_cold": 1.06e6, "ff_hot": 1.76e6}

# Segments that divide the windows of a 2^20-cycle reading at each length
SEGMENTS = {100: 107, 200: 107, 400: 57}


def case_parameters(corner):
    import model as bench

    with open(CASES.format(corner=corner)) as handle:
        return bench.parameters_from_log(handle.read())


def refilter(values, corner_hz, reference_hz):
    """The input path's response to VDD with its one-pole filter moved to another corner."""
    import model as bench

    taps = np.roll(np.asarray(values.path_taps), -values.path_lead)
    frequency = np.fft.fftfreq(len(taps), 1 / model.CLOCK_HZ)
    ratio = (1 + 1j * frequency / reference_hz) / (1 + 1j * frequency / corner_hz)
    moved = np.roll(np.fft.ifft(np.fft.fft(taps) * ratio).real, values.path_lead)
    assert values.path_lead == bench.PATH_LEAD
    return dataclasses.replace(values, path_taps=tuple(float(tap) for tap in moved))


def model_point(job):
    corner, change = job
    values = case_parameters(corner)
    sequencer = {key: change[key] for key in ("decimation", "carry_net", "first_fine_fast", "first_fine_decimation",
                                              "first_fine_cycles", "window_cycles") if key in change}
    if "sigma_uv" in change:
        values = dataclasses.replace(values, sigma=change["sigma_uv"] * 1e-6)
    if "filter_hz" in change:
        values = refilter(values, change["filter_hz"], FILTER_HZ[corner])
    values = dataclasses.replace(values, sequencer=sequencer)
    if change.get("start_only"):
        result = model.simulate(values, 3210, 1, (7, 0))
        offsets = result.start_offset
        return {"offset_mean_uv": float(np.mean(offsets)) * 1e6,
                "offset_3sigma_uv": (abs(float(np.mean(offsets))) + 3 * float(np.std(offsets, ddof=1))) * 1e6,
                "settle_mean_cycles": float(np.mean(result.settle)), "settle_max_cycles": int(np.max(result.settle))}
    result = model.resolution(values, 30, SEGMENTS[values.window_cycles], seed=(7, 0))
    figures = {name: result[name] * 1e6 for name in ("resolution", "step_resolution", "stationary_resolution",
                                                      "residual_resolution", "count_resolution", "window_offset_sigma",
                                                      "window_offset_mean", "offset_3sigma")}
    figures["window_correlation"] = result["window_correlation"]
    figures["sigma_t"] = values.total_noise * 1e6
    return {f"{name}_uv" if name not in ("window_correlation",) else name: value for name, value in figures.items()}


def model_sweep(name, label, jobs, output, pool):
    results = list(pool.map(model_point, jobs))
    rows = []
    for (corner, change), figures in zip(jobs, results):
        shown = {key: value for key, value in change.items() if key != "start_only"}
        rows.append({"corner": corner, **shown, **{key: round(value, 4) for key, value in figures.items()}})
    sources = ", ".join(CASES.format(corner=corner) for corner in sorted({corner for corner, _ in jobs}))
    write_table(os.path.join(output, f"sweep_model_{name}.csv"), rows,
                f"MAZIQ behavioural model, parameters from {sources}, 30 seeds, seed (7, 0), swept: {label}")
    return rows


def decimation_sweep(output, pool):
    jobs = [(corner, {"decimation": m, "carry_net": carry}) for corner in CORNERS for carry in (False, True) for m in (4, 8, 16, 32)]
    rows = model_sweep("decimation", "decimation M, net count cleared or carried over the measurement window", jobs, output, pool)
    figure, axes = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    for index, corner in enumerate(CORNERS):
        for carry, style in ((False, "o--"), (True, "o-")):
            picked = [row for row in rows if row["corner"] == corner and row["carry_net"] == carry]
            axes.plot([row["decimation"] for row in picked], [row["stationary_resolution_uv"] for row in picked], style,
                      color=f"C{index}", ms=3, label=f"{corner}, net {'carried' if carry else 'cleared'}")
    floor_axes(axes, rows, lambda row: row["decimation"])
    axes.set_xscale("log", base=2)
    axes.set_xlabel("decimation M; dotted: sqrt(2) x the count's own spread")
    save_model(figure, axes, os.path.join(output, "sweep_model_decimation.png"))


def first_window_sweep(output, pool):
    jobs = [(corner, {"first_fine_fast": fast, "first_fine_decimation": tail, "start_only": True})
            for corner in CORNERS for tail in (2, 8) for fast in (32, 48, 64, 96)]
    rows = model_sweep("first_window", "cycles at M = 1 in the 128-cycle first fine window, and M in the rest", jobs, output, pool)
    figure, axes = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    for index, corner in enumerate(CORNERS):
        for tail, style in ((8, "o--"), (2, "o-")):
            picked = [row for row in rows if row["corner"] == corner and row["first_fine_decimation"] == tail]
            axes.plot([row["first_fine_fast"] for row in picked], [row["offset_3sigma_uv"] for row in picked], style,
                      color=f"C{index}", ms=3, label=f"{corner}, then M = {tail}")
    axes.axhline(300, color="C3", lw=0.8)
    axes.set_xlabel("cycles at M = 1 of the 128-cycle first fine window")
    axes.set_ylabel("start-up offset, |mean| + 3 sigma (uV)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=6)
    save(figure, os.path.join(output, "sweep_model_first_window.png"))


def window_sweep(output, pool):
    jobs = [("tt", {"window_cycles": length}) for length in (100, 200, 400)]
    rows = model_sweep("window", "calibration and measurement windows of equal length", jobs, output, pool)
    figure, axes = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    axes.plot([row["window_cycles"] for row in rows], [row["stationary_resolution_uv"] for row in rows], "o-", ms=3, label="tt")
    floor_axes(axes, rows, lambda row: row["window_cycles"])
    axes.set_xscale("log", base=2)
    axes.set_xlabel("window length, cycles (calibration = measurement)")
    save_model(figure, axes, os.path.join(output, "sweep_model_window.png"))


def filter_sweep(output, pool):
    jobs = [(corner, {"filter_hz": corner_hz}) for corner in ("tt", "ff_hot") for corner_hz in (0.5e6, 1e6, FILTER_HZ[corner], 3e6, 6e6)]
    rows = model_sweep("filter", "corner of the input filter, one pole moved in the input path's response to VDD", jobs, output, pool)
    figure, axes = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    for index, corner in enumerate(("tt", "ff_hot")):
        picked = [row for row in rows if row["corner"] == corner]
        axes.plot([row["filter_hz"] / 1e6 for row in picked], [row["stationary_resolution_uv"] for row in picked], "o-",
                  color=f"C{index}", ms=3, label=corner)
    floor_axes(axes, rows, lambda row: row["filter_hz"] / 1e6)
    axes.set_xscale("log")
    axes.set_xlabel("input filter corner (MHz)")
    save_model(figure, axes, os.path.join(output, "sweep_model_filter.png"))


def noise_sweep(output, pool):
    chosen = Sequencer(1)
    jobs = [(corner, {"sigma_uv": sigma}) for corner in CORNERS for sigma in (340, 380, 425, 490)]
    rows = model_sweep("noise", f"comparator noise at M = {chosen.decimation}", jobs, output, pool)
    figure, axes = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    for index, corner in enumerate(CORNERS):
        picked = [row for row in rows if row["corner"] == corner]
        axes.plot([row["sigma_uv"] for row in picked], [row["stationary_resolution_uv"] for row in picked], "o-",
                  color=f"C{index}", ms=3, label=corner)
        axes.plot([row["sigma_uv"] for row in picked], [row["resolution_uv"] for row in picked], "x", color=f"C{index}", ms=4)
    floor_axes(axes, rows, lambda row: row["sigma_uv"])
    axes.set_xlabel("comparator noise (uV rms); x: spread over 30 seeds")
    save_model(figure, axes, os.path.join(output, "sweep_model_noise.png"))


MODEL_SWEEPS = {"decimation": decimation_sweep, "first_window": first_window_sweep, "window": window_sweep,
                "filter": filter_sweep, "noise": noise_sweep}


def model_sweeps(output, names):
    with ProcessPoolExecutor(max_workers=WORKERS) as pool:
        for name in names:
            MODEL_SWEEPS[name](output, pool)


def floor_axes(axes, rows, key):
    """sqrt(2) times the count's own spread, where calibration noise puts the floor."""
    for index, corner in enumerate(dict.fromkeys(row["corner"] for row in rows)):
        picked = [row for row in rows if row["corner"] == corner]
        axes.plot([key(row) for row in picked], [np.sqrt(2) * row["count_resolution_uv"] for row in picked], ":",
                  color=f"C{index}", lw=0.8)


def save_model(figure, axes, path):
    axes.axhline(2, color="C3", lw=0.8, label="2 uV stretch row")
    axes.set_ylabel("resolution, 3 sigma, one reading (uV)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=6)
    save(figure, path)


# ==============================================================================
# Output
# ==============================================================================
def write_table(path, rows, description):
    with open(path, "w", newline="") as handle:
        handle.write(f"# made by: {COMMAND}\n")
        handle.write(f"# {description}\n")
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    print(f"wrote {path}")


def save(figure, path):
    figure.text(0.99, 0.01, COMMAND, ha="right", va="bottom", fontsize=6, color="0.4")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    print(f"wrote {path}")


def main():
    parser = argparse.ArgumentParser(description="model sweeps")
    parser.add_argument("--output", default="doc")
    parser.add_argument("--only", nargs="+", choices=["thesis", "table", *MODEL_SWEEPS], help="run only these sweeps")
    arguments = parser.parse_args()
    os.makedirs(arguments.output, exist_ok=True)
    only = arguments.only or ["thesis", "table", *MODEL_SWEEPS]
    if "thesis" in only:
        for name in THESIS_SWEEPS:
            thesis_sweep(name, arguments.output)
    if "table" in only:
        table_i(arguments.output)
    model_sweeps(arguments.output, [name for name in MODEL_SWEEPS if name in only])
    return 0


if __name__ == "__main__":
    sys.exit(main())
