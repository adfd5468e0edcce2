#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plots.py : datasheet curves from bench and model runs
# ------------------------------------------------------------------------------
import argparse
import os
import sys

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, os.getcwd())
sys.path.insert(0, os.path.join(os.getcwd(), "benches"))

PERIOD = 25e-9
CORNERS = ["tt", "ss_cold", "ff_hot"]


# ==============================================================================
# Reading run folders
# ==============================================================================
def read_table(path):
    with open(path) as handle:
        names = handle.readline().split()
        data = np.loadtxt(handle, ndmin=2)
    return {name: data[:, index] for index, name in enumerate(names)}


def small_figure():
    figure, axes = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    axes.grid(True, alpha=0.3)
    return figure, axes


def save(figure, path, run):
    figure.text(0.99, 0.01, run, ha="right", va="bottom", fontsize=6, color="0.4")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    print(f"wrote {path}")


# ==============================================================================
# Start-up calibration of the extracted core
# ==============================================================================
def startup_curves(runs, output, label):
    figure, axes = small_figure()
    for corner in CORNERS:
        path = os.path.join(runs, "startup", corner, "startup.dat")
        if not os.path.isfile(path):
            raise SystemExit(f"plots: {path} is missing; run signoff on signoff/maziq.toml first")
        table = read_table(path)
        cycles = table["time"] / PERIOD
        held = (table["v(xcore.vcp)"] - table["v(xcore.vcn)"]) * 1e3
        line, = axes.plot(cycles, held, lw=1, label=corner)
        done = np.flatnonzero(table["v(done)"] > table["v(done)"].max() / 2)
        if len(done):
            axes.axvline(cycles[done[0]], color=line.get_color(), lw=0.6, ls="--")
    axes.set_xlabel("cycles from the start of the run")
    axes.set_ylabel("held correction vcp - vcn (mV)")
    axes.set_title("Start-up from the 20 mV pre-offset, DONE dashed", fontsize=9)
    axes.legend(fontsize=7)
    save(figure, os.path.join(output, "startup_calibration.png"), f"startup bench, extracted comparator and pumps, {label}")


# ==============================================================================
# Model curves from the parameters of a model run
# ==============================================================================
def model_parameters(folder):
    """Model parameters rebuilt from the block simulations of one model run."""
    import model as bench
    from maziq.measure import read_figures, require

    def log(name):
        path = os.path.join(folder, name)
        if not os.path.isfile(path):
            raise SystemExit(f"plots: {path} is missing; run signoff on signoff/maziq.toml first")
        with open(path) as handle:
            return handle.read()

    class Folder:
        def table(self, name):
            return read_table(os.path.join(folder, name))

        def simulate(self, *arguments):
            return ""

        def render(self, *arguments, **extra):
            return ""

    noise = bench.read_noise(log("noise.log"))
    pumps = bench.read_pump(log("pump.log"))
    figures = read_figures(log("model_kps.log"))
    coupling = {name: require(figures, name) for name in ["k_ps", "trip_low_uv", "trip_high_uv"]}
    taps, _, _ = bench.input_path(Folder())
    printed = read_figures(log("command.log"))
    shifts = {name: require(printed, name) for name in ["clamped_mean_uv", "connected_mean_uv"]}
    return bench.parameters(noise, pumps, coupling, taps, shifts)


def count_curve(runs, output, label):
    from maziq import model

    values = model_parameters(os.path.join(runs, "model", "tt"))
    drops = np.linspace(-1.5e-3, 1.5e-3, 13)
    windows = 5
    counts = []
    for drop in drops:
        result = model.simulate(values, 16, windows, seed=11, drop=drop)
        counts.append(float(np.mean(result.counts)) / (windows * values.window_cycles) * 1000)
    figure, axes = small_figure()
    axes.plot(drops * 1e3, counts, "o-", ms=3, label="model, 16 seeds")

    whole = os.path.join(runs, "whole", "tt", "command.log")
    if os.path.isfile(whole):
        from maziq.measure import read_figures, require
        with open(whole) as handle:
            figures = read_figures(handle.read())
        points = [require(figures, "count_pos"), require(figures, "count_neg")]
        axes.plot([1.0, -1.0], [point / 128 * 1000 for point in points], "s", color="C3", label="whole bench, 128 cycles")
    axes.set_xlabel("sense drop (mV)")
    axes.set_ylabel("count per 1000 measured cycles")
    axes.set_title("Count against input at tt", fontsize=9)
    axes.legend(fontsize=7)
    save(figure, os.path.join(output, "count_vs_input.png"), label)


def noise_curve(runs, output, label):
    import dataclasses
    from maziq import model

    values = model_parameters(os.path.join(runs, "model", "tt"))
    scales = [0.5, 0.75, 1.0, 1.5, 2.0, 3.0]
    gains, resolutions = [], []
    for scale in scales:
        scaled = dataclasses.replace(values, sigma=values.sigma * scale)
        result = model.resolution(scaled, seeds=10, segments=107, seed=(13, 0))
        gains.append(result["gain"] * 1e-6)
        resolutions.append(result["resolution"] * 1e6)
    sigma = [values.sigma * scale * 1e6 for scale in scales]
    figure, axes = small_figure()
    axes.plot(sigma, gains, "o-", ms=3, color="C0")
    axes.set_xlabel("comparator noise (uV rms)")
    axes.set_ylabel("gain over 2^20 cycles (counts per uV)", color="C0")
    other = axes.twinx()
    other.plot(sigma, resolutions, "s--", ms=3, color="C1")
    other.set_ylabel("resolution, 3 sigma, 10 seeds (uV)", color="C1")
    axes.set_title("Gain and resolution against noise at tt", fontsize=9)
    save(figure, os.path.join(output, "gain_vs_noise.png"), label)


def resolution_curve(runs, output, label):
    from maziq import model

    values = model_parameters(os.path.join(runs, "model", "tt"))
    cycles, spreads = [], []
    for windows in (1, 4, 16, 49):
        result = model.simulate(values, 30 * 4, windows, seed=17)
        estimates = result.counts / np.mean(result.gain)
        cycles.append(windows * values.window_cycles)
        spreads.append(3 * float(np.std(estimates, ddof=1)) * 1e6)
    full = model.resolution(values, seeds=30, segments=107, seed=(7, 0))
    cycles.append(full["cycles"])
    spreads.append(full["resolution"] * 1e6)
    figure, axes = small_figure()
    axes.loglog(cycles, spreads, "o-", ms=3)
    guide = spreads[0] * np.sqrt(cycles[0] / np.array(cycles, dtype=float))
    axes.loglog(cycles, guide, ":", color="0.5", label="1 / sqrt(N) from the first point")
    axes.axhline(5, color="C3", lw=0.8, label="5 uV row")
    axes.set_xlabel("measured cycles N")
    axes.set_ylabel("resolution, 3 sigma of C/G (uV)")
    axes.set_title("Resolution against the number of cycles at tt", fontsize=9)
    axes.legend(fontsize=7)
    save(figure, os.path.join(output, "resolution_vs_cycles.png"), label)


# ==============================================================================
# Main
# ==============================================================================
def main():
    parser = argparse.ArgumentParser(description="datasheet curves")
    parser.add_argument("--runs", default="build/signoff/maziq/spec", help="spec folder of a signoff run")
    parser.add_argument("--output", default="doc", help="folder for the PNGs")
    parser.add_argument("--label", default="signoff run of signoff/maziq.toml", help="the run, printed on each plot")
    arguments = parser.parse_args()
    os.makedirs(arguments.output, exist_ok=True)
    startup_curves(arguments.runs, arguments.output, arguments.label)
    count_curve(arguments.runs, arguments.output, f"model at tt, parameters of the {arguments.label}")
    noise_curve(arguments.runs, arguments.output, f"model at tt, parameters of the {arguments.label}")
    resolution_curve(arguments.runs, arguments.output, f"model at tt, parameters of the {arguments.label}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
