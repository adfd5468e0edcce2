#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# transient.py : core transient benches with injected comparator noise
# ------------------------------------------------------------------------------
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.getcwd())

from maziq.injection import paired_sequence, pwl_points, pwl_source, shape
from maziq.measure import MeasurementError, offset_from_count, read_figures, require, whole_count

# ==============================================================================
# Timing of the benches
# ==============================================================================
PERIOD        = 25e-9
SAMPLE_LEAD   = 0.5e-9     # inputs are read just ahead of each clock rise
STEP_DELAY    = 5e-9       # noise steps after the decision of its cycle
EDGE          = 0.1e-9
PULSE_CYCLE   = 4
PULSE_HEIGHT  = 1e-3
RESPONSE_TAPS = 48
PRE_OFFSET    = 0.02
INJECTION_TOLERANCE = 0.1

# cycles to the end of each tester, with the margin that the stop condition cuts
BENCHES = {
    "startup": {"deck": "benches/startup.sp", "cycles": 1400, "half_period": 100},
    "drift":   {"deck": "benches/drift.sp",   "cycles": 1400, "half_period": 100},
    "whole":   {"deck": "benches/whole.sp",   "cycles": 1500, "half_period": 64},
}


# ==============================================================================
# Running ngspice
# ==============================================================================
class Run:
    def __init__(self):
        self.root = os.getcwd()
        self.folder = os.environ["SIGNOFF_DIR"]
        self.tokens = {
            "$SIGNOFF_HEADER": os.environ["SIGNOFF_HEADER"],
            "$SIGNOFF_NETLIST": os.environ["SIGNOFF_NETLIST"],
            "$SIGNOFF_DIR": self.folder,
            "$ROOT": self.root,
        }
        seed = os.environ.get("SIGNOFF_SEED") or "0"
        self.seed = int(seed)
        self.vdd = float(os.environ["SIGNOFF_VDD"])

    def render(self, path, **extra):
        with open(os.path.join(self.root, path)) as handle:
            text = handle.read()
        tokens = dict(self.tokens)
        tokens.update({f"${name}": str(value) for name, value in extra.items()})
        for token in sorted(tokens, key=len, reverse=True):
            text = text.replace(token, tokens[token])
        return text

    def sequencer(self, image):
        """Link the tester's Icarus image into the run folder.

        ngspice folds a deck's paths to lower case, so the image is reached
        through a lower-case name relative to the run folder.
        """
        target = os.path.join(self.root, "build", "vvp", image)
        if not os.path.isfile(target):
            raise MeasurementError(f"{target} is missing; run make sim")
        link = os.path.join(self.folder, image.lower())
        if os.path.lexists(link):
            os.remove(link)
        os.symlink(target, link)
        return image.lower()

    def simulate(self, name, text):
        deck = os.path.join(self.folder, f"{name}.sp")
        log = os.path.join(self.folder, f"{name}.log")
        with open(deck, "w") as handle:
            handle.write(text)
        with open(log, "w") as handle:
            result = subprocess.run(["ngspice", "-b", deck], cwd=self.folder, stdout=handle, stderr=subprocess.STDOUT)
        with open(log, errors="replace") as handle:
            output = handle.read()
        errors = [line for line in output.splitlines() if line.lower().startswith(("error", "fatal"))]
        errors += [line for line in output.splitlines() if "Unable to open input file" in line or "mismatched XSPICE/co-simulator" in line]
        if result.returncode != 0 or errors:
            detail = errors[0] if errors else f"exit code {result.returncode}"
            raise MeasurementError(f"{name}: ngspice failed ({detail}); see {log}")
        return output

    def write(self, name, text):
        with open(os.path.join(self.folder, name), "w") as handle:
            handle.write(text)

    def table(self, name):
        path = os.path.join(self.folder, name)
        with open(path) as handle:
            names = handle.readline().split()
        data = np.loadtxt(path, skiprows=1, ndmin=2)
        if data.shape[0] < 10:
            raise MeasurementError(f"{name} holds too few points")
        return {column: data[:, index] for index, column in enumerate(names)}


# ==============================================================================
# Noise estimate and input path
# ==============================================================================
def noise_estimate(run):
    """Comparator noise from the noise bench at this corner, in volts rms."""
    title, _, body = run.render("benches/noise.sp").partition("\n")
    text = f"{title}\n.include {run.tokens['$SIGNOFF_HEADER']}\n.include {run.tokens['$SIGNOFF_NETLIST']}\n{body}"
    figures = read_figures(run.simulate("noise", text))
    return require(figures, "vn_in_uv") * 1e-6


def sample_instants(first, last):
    return np.arange(first, last + 1) * PERIOD - SAMPLE_LEAD


def input_response(run):
    """Sampled comparator input after one noise step of one cycle."""
    start = PULSE_CYCLE * PERIOD + STEP_DELAY
    points = [(0.0, 0.0), (start, 0.0), (start + EDGE, PULSE_HEIGHT), (start + PERIOD, PULSE_HEIGHT), (start + PERIOD + EDGE, 0.0)]
    run.write("pulse.inc", pwl_source("vnz", "nz", points))
    stop = (PULSE_CYCLE + RESPONSE_TAPS + 2) * PERIOD
    run.simulate("input_path", run.render("benches/input_path.sp", TSTOP=f"{stop:.4e}"))

    table = run.table("input_path.dat")
    difference = table["v(inp)"] - table["v(inn)"]
    before = np.interp(PULSE_CYCLE * PERIOD - SAMPLE_LEAD, table["time"], difference)
    instants = sample_instants(PULSE_CYCLE + 1, PULSE_CYCLE + RESPONSE_TAPS)
    return list((np.interp(instants, table["time"], difference) - before) / PULSE_HEIGHT)


def injection(run, bench, sigma, response):
    """Noise source for the whole run, periodic in two half periods."""
    cycles = BENCHES[bench]["cycles"]
    half_period = BENCHES[bench]["half_period"]
    period = [sigma * value for value in paired_sequence(run.seed + 1, half_period, 2 * half_period)]
    steps = shape(period, response)
    source = [steps[index % len(steps)] for index in range(cycles)]
    run.write("injection.inc", pwl_source("vnz", "nz", pwl_points(source, PERIOD, STEP_DELAY, EDGE)))
    print_figure("source_rms_mv", float(np.std(steps)) * 1e3)
    return cycles * PERIOD


# ==============================================================================
# Reading a transient
# ==============================================================================
def crossings(time, values, level, rising):
    above = values > level
    edges = np.flatnonzero(above[1:] != above[:-1]) + 1
    found = []
    for index in edges:
        if above[index] != rising:
            continue
        before, after = values[index - 1], values[index]
        share = (level - before) / (after - before)
        found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def one_crossing(table, name, level, rising, which=0):
    found = crossings(table["time"], table[name], level, rising)
    if len(found) <= which:
        raise MeasurementError(f"{name} has no {'rising' if rising else 'falling'} edge number {which + 1}")
    return found[which]


def window_inputs(table, start, stop):
    """Comparator input difference just ahead of every clock rise in a window."""
    first = int(np.ceil((start + SAMPLE_LEAD) / PERIOD))
    last = int(np.floor(stop / PERIOD))
    instants = sample_instants(first, last)
    instants = instants[instants > start]
    return np.interp(instants, table["time"], table["v(xcore.inp)"] - table["v(xcore.inn)"])


def print_figure(name, value, form="{:.4g}"):
    print(f"{name} = {form.format(value)}")


def noise_figures(table, sigma, start, stop):
    inputs = window_inputs(table, start, stop)
    injected = float(np.std(inputs))
    print_figure("noise_rms_uv", sigma * 1e6)
    print_figure("injected_rms_uv", injected * 1e6)
    if abs(injected / sigma - 1) > INJECTION_TOLERANCE:
        raise MeasurementError(f"the injected noise is {injected * 1e6:.1f} uV rms against {sigma * 1e6:.1f} uV")
    print_figure("input_mean_uv", np.mean(inputs) * 1e6)
    print_figure("window_samples", len(inputs), "{:d}")


# ==============================================================================
# Benches
# ==============================================================================
def prepare(run, bench):
    sigma = noise_estimate(run)
    response = input_response(run)
    print("input_response = " + " ".join(f"{value:.4f}" for value in response[:6]))
    stop = injection(run, bench, sigma, response)
    return sigma, stop


def check_shift(figures):
    shift = require(figures, "delvto_after") - require(figures, "delvto_before")
    if abs(shift - PRE_OFFSET) > 1e-6:
        raise MeasurementError(f"the pre-offset shift is {shift * 1e3:.3f} mV, not {PRE_OFFSET * 1e3:.0f} mV")


def startup(run):
    sigma, stop = prepare(run, "startup")
    log = run.simulate("startup", run.render(BENCHES["startup"]["deck"], TSTOP=f"{stop:.4e}", SHIFT_DEVICE="xmi1", SEQUENCER=run.sequencer("maziq_bench_startup.vvp")))
    figures = read_figures(log)
    check_shift(figures)
    table = run.table("startup.dat")
    half = run.vdd / 2

    release = one_crossing(table, "v(pre)", half, rising=False)
    level = (np.interp(release, table["time"], table["v(xcore.vcp)"]) + np.interp(release, table["time"], table["v(xcore.vcn)"])) / 2
    print_figure("preset_level_v", level)

    print_figure("coarse_cycles", whole_count(figures, "coarse_cycles"), "{:d}")
    print_figure("settle_cycles", whole_count(figures, "settle_cycles"), "{:d}")
    count = whole_count(figures, "first_window_count")
    cycles = whole_count(figures, "first_window_cycles")
    print_figure("first_window_count", count, "{:d}")

    start = one_crossing(table, "v(counting)", half, rising=True)
    end = one_crossing(table, "v(counting)", half, rising=False)
    noise_figures(table, sigma, start, end)

    # a count at either end only bounds the offset from below, which a
    # maximum can't judge, so such a run prints no offset and fails
    offset, bounded = offset_from_count(count, cycles, sigma)
    if bounded:
        raise MeasurementError(f"every decision of the window agreed, so the offset is only known to exceed {abs(offset) * 1e6:.0f} uV")
    print_figure("offset_signed_uv", offset * 1e6)
    print_figure("offset_uv", abs(offset) * 1e6)


def drift_side(run, side, stop, image):
    name = f"drift_{side}"
    log = run.simulate(name, run.render(BENCHES["drift"]["deck"], TSTOP=f"{stop:.4e}", SHIFT_DEVICE=side, RUN=name, SEQUENCER=image))
    figures = read_figures(log)
    check_shift(figures)
    table = run.table(f"{name}.dat")
    half = run.vdd / 2
    start = one_crossing(table, "v(meter)", half, rising=True)
    end = one_crossing(table, "v(meter)", half, rising=False)
    held = table["v(xcore.vcp)"] - table["v(xcore.vcn)"]
    return np.interp(start, table["time"], held), np.interp(end, table["time"], held), (end - start) / PERIOD


def drift(run):
    _, stop = prepare(run, "drift")
    image = run.sequencer("maziq_bench_drift.vvp")
    with ThreadPoolExecutor(max_workers=2) as pool:
        sides = list(pool.map(lambda side: drift_side(run, side, stop, image), ["xmi1", "xmi2"]))

    # the two locks hold corrections of opposite sign for the same 20 mV
    (held_one, end_one, cycles_one), (held_two, end_two, cycles_two) = sides
    spread = abs(held_one - held_two)
    if spread < 1e-3:
        raise MeasurementError(f"the two locks hold nearly the same correction ({spread * 1e3:.3f} mV)")
    gain = 2 * PRE_OFFSET / spread
    change = max(abs(end_one - held_one), abs(end_two - held_two))
    print_figure("held_xmi1_mv", held_one * 1e3)
    print_figure("held_xmi2_mv", held_two * 1e3)
    print_figure("hold_cycles", round(min(cycles_one, cycles_two)), "{:d}")
    print_figure("a_cal", gain)
    print_figure("held_change_uv", change * 1e6)
    print_figure("drift_uv", change * gain * 1e6)


def whole(run):
    sigma, stop = prepare(run, "whole")
    log = run.simulate("whole", run.render(BENCHES["whole"]["deck"], TSTOP=f"{stop:.4e}", SEQUENCER=run.sequencer("maziq_bench_top.vvp")))
    figures = read_figures(log)
    table = run.table("whole.dat")
    half = run.vdd / 2

    for name in ["coarse_cycles", "settle_cycles", "count_pos", "count_neg", "count_split", "scan_after_pos", "scan_after_neg", "sign_errors", "disabled_change"]:
        print_figure(name, whole_count(figures, name), "{:d}")

    start = one_crossing(table, "v(counting)", half, rising=True)
    end = one_crossing(table, "v(counting)", half, rising=False)
    noise_figures(table, sigma, start, end)

    start = one_crossing(table, "v(meter)", half, rising=True)
    end = one_crossing(table, "v(meter)", half, rising=False)
    inside = (table["time"] >= start) & (table["time"] <= end)
    time = table["time"][inside]
    current = -(table["i(vvdd)"][inside] + table["i(vdomain)"][inside])
    average = np.sum((current[1:] + current[:-1]) / 2 * np.diff(time)) / (time[-1] - time[0])
    print_figure("power_uw", average * run.vdd * 1e6)


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        print(f"usage: transient.py {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    run = Run()
    {"startup": startup, "drift": drift, "whole": whole}[sys.argv[1]](run)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasurementError, OSError, KeyError, ValueError) as error:
        print(f"transient: {error}", file=sys.stderr)
        sys.exit(1)
