#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# transient.py : core transient benches with injected comparator noise
# ------------------------------------------------------------------------------
import dataclasses
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.getcwd())
sys.path.insert(0, os.path.join(os.getcwd(), "benches"))

from maziq.injection import paired_sequence, pwl_points, pwl_source, shape
from maziq.measure import MeasurementError, decision_threshold, offset_from_count, read_figures, require, shim_reversal, unsafe_reversals, whole_count

# ==============================================================================
# Timing of the benches
# ==============================================================================
PERIOD        = 25e-9
SAMPLE_LEAD   = 0.5e-9     # inputs are read just ahead of each clock rise
DECISION_READ = 20e-9      # dec is read after the fall, before the next rise
EDGE          = 0.1e-9
PULSE_CYCLE   = 4
PULSE_HEIGHT  = 1e-3
RESPONSE_TAPS = 48
HALF_PERIOD   = 32
PRE_OFFSET    = 0.021      # threshold shift; the measured pre-offset must stay at least 20 mV
INJECTION_TOLERANCE = 0.1
WINDOW_CYCLES = 200
SUPPLY_RESISTANCE = 0.2    # rvdd of benches/fixture.inc
SUPPLY_RMS    = 10e-3
HOLD_DELAY    = 2 * PERIOD
HOLD_AVERAGE  = 8          # cycles averaged at each end of the drift hold

# The noise steps on each clock rise, just after the sampling instant, so
# that a step has a whole cycle to pass the input filters before its first
# sample. Stepped after the decision instead, the sampled response nearly
# vanished at half the clock rate, and the source grew large enough for the
# pass gate on sn to rectify it. The step shares the clock's breakpoints.
STEP_DELAY    = PERIOD
FIRST_SAMPLE  = 2          # cycles from a step to its first sample

# cycles to the end of each tester, with the margin that the stop condition cuts
BENCHES = {
    "startup": {"deck": "benches/startup.sp", "cycles": 1300},
    "drift":   {"deck": "benches/drift.sp",   "cycles": 1400},
    "whole":   {"deck": "benches/whole.sp",   "cycles": 1500},
    "supply":  {"deck": "benches/whole.sp",   "cycles": 1500},
}
COMMANDS = ["preoffset", "modeshift", *BENCHES]


# ==============================================================================
# Running ngspice
# ==============================================================================
REVERSAL_MARGIN = 100e-12   # the sequencer model's own output delay
SEQUENCER_INPUTS = ["v(clk)", "v(dec)"]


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
        self.reversals = {}
        self.judged = set()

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
        errors = [line for line in output.splitlines() if line.lower().startswith(("error", "fatal")) and not shim_reversal(line)]
        reversals = [shim_reversal(line) for line in output.splitlines() if shim_reversal(line)]
        if reversals:
            self.reversals[name] = reversals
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
        table = {column: data[:, index] for index, column in enumerate(names)}
        simulation = os.path.splitext(name)[0]
        if simulation in self.reversals:
            self.judge_reversals(simulation, table)
        return table

    def judge_reversals(self, simulation, table):
        """Fail a run whose co-simulation went back across an input edge."""
        reversals = self.reversals[simulation]
        missing = [column for column in SEQUENCER_INPUTS if column not in table]
        if missing:
            raise MeasurementError(f"{simulation}: the Icarus shim reported time reversals and the run saved no {', '.join(missing)} to judge them")
        inputs = [table[column] for column in SEQUENCER_INPUTS]
        unsafe = unsafe_reversals(reversals, table["time"], inputs, self.vdd / 2, REVERSAL_MARGIN)
        if unsafe:
            ahead, back = unsafe[0]
            raise MeasurementError(f"{simulation}: the co-simulation went back from {ahead:.6e} to {back:.6e} s across an edge of the sequencer's inputs")
        largest = max(ahead - back for ahead, back in reversals)
        print(f"note: {simulation}: the Icarus shim caught up {len(reversals)} times after a rejected analog step, by {largest * 1e12:.0f} ps at most, with no edge of clk or dec inside")
        self.judged.add(simulation)

    def unjudged(self):
        return sorted(set(self.reversals) - self.judged)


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
    stop = (PULSE_CYCLE + FIRST_SAMPLE + RESPONSE_TAPS + 1) * PERIOD
    run.simulate("input_path", run.render("benches/input_path.sp", TSTOP=f"{stop:.4e}"))

    table = run.table("input_path.dat")
    difference = table["v(inp)"] - table["v(inn)"]
    before = np.interp(PULSE_CYCLE * PERIOD - SAMPLE_LEAD, table["time"], difference)
    first = PULSE_CYCLE + FIRST_SAMPLE
    instants = sample_instants(first, first + RESPONSE_TAPS - 1)
    return list((np.interp(instants, table["time"], difference) - before) / PULSE_HEIGHT)


class Injection:
    """Noise source for the whole run, periodic in two half periods.

    Any 2 * HALF_PERIOD consecutive samples at the comparator hold each noise
    value with its negative, wherever the window starts.
    """

    def __init__(self, run, bench, sigma, response, supply_rms=0.0):
        self.sigma = sigma
        self.target = np.array([sigma * value for value in paired_sequence(run.seed + 1, HALF_PERIOD, 2 * HALF_PERIOD)])
        steps = shape(list(self.target), response)
        cycles = BENCHES[bench]["cycles"]
        source = [steps[index % len(steps)] for index in range(cycles)]
        text = pwl_source("vnz", "nz", pwl_points(source, PERIOD, STEP_DELAY, EDGE))
        print_figure("source_rms_mv", float(np.std(steps)) * 1e3)

        # Supply noise, white to half the clock rate, as a current into VDD
        # behind the fixture's 0.2 ohm source, so the other benches keep
        # their netlists.
        if supply_rms > 0:
            generator = np.random.default_rng(run.seed + 2)
            current = generator.standard_normal(cycles) * supply_rms / SUPPLY_RESISTANCE
            text += pwl_source("isupply", "vdd", pwl_points(list(current), PERIOD, STEP_DELAY, EDGE))
        run.write("injection.inc", text)
        self.stop = cycles * PERIOD

    def intended(self, cycles):
        """Noise meant for the samples ahead of the given clock rises."""
        return self.target[(np.asarray(cycles) - FIRST_SAMPLE) % len(self.target)]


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


def window_cycles(start, stop):
    """Clock rises inside a window."""
    first = int(np.ceil((start + SAMPLE_LEAD) / PERIOD))
    last = int(np.floor(stop / PERIOD))
    cycles = np.arange(first, last + 1)
    return cycles[sample_instants(first, last) > start]


def window_inputs(table, cycles, prefix="xcore."):
    """Comparator input difference just ahead of each clock rise."""
    return np.interp(sample_instants(cycles[0], cycles[-1]), table["time"], table[f"v({prefix}inp)"] - table[f"v({prefix}inn)"])


def window_decisions(table, cycles, vdd):
    """Decision taken at each clock rise, read before the next."""
    return np.interp(cycles * PERIOD + DECISION_READ, table["time"], table["v(dec)"]) > vdd / 2


def print_figure(name, value, form="{:.4g}"):
    print(f"{name} = {form.format(value)}")


def noise_figures(table, injection, start, stop):
    """Injected noise at the comparator over a window, against what was meant."""
    cycles = window_cycles(start, stop)
    inputs = window_inputs(table, cycles)
    sigma = injection.sigma
    injected = float(np.std(inputs))
    error = inputs - np.mean(inputs) - injection.intended(cycles)
    print_figure("noise_rms_uv", sigma * 1e6)
    print_figure("injected_rms_uv", injected * 1e6)
    if abs(injected / sigma - 1) > INJECTION_TOLERANCE:
        raise MeasurementError(f"the injected noise is {injected * 1e6:.1f} uV rms against {sigma * 1e6:.1f} uV")
    print_figure("input_mean_uv", np.mean(inputs) * 1e6)
    print_figure("injection_error_rms_uv", np.std(error) * 1e6)
    print_figure("input_lag_one", np.corrcoef(inputs[:-1], inputs[1:])[0, 1], "{:.3f}")
    print_figure("window_samples", len(inputs), "{:d}")
    return cycles, inputs


# ==============================================================================
# Benches
# ==============================================================================
def prepare(run, bench, sigma=None, supply_rms=0.0):
    if sigma is None:
        sigma = noise_estimate(run)
    response = input_response(run)
    print("input_response = " + " ".join(f"{value:.4f}" for value in response[:6]))
    return Injection(run, bench, sigma, response, supply_rms)


# ==============================================================================
# Pre-offset
# ==============================================================================
def input_fingers(netlist, side):
    """Input devices of one side of the comparator, found by their nets.

    Extraction renumbers devices and splits the pair into fingers, so every
    nfet with its gate on the side's input and its drain on the side's
    preamplifier output is taken. Magic may write drain and source in either
    order.
    """
    gate, drain = {"inp": ("inp", "an"), "inn": ("inn", "ap")}[side]
    fingers = []
    inside = False
    with open(netlist) as handle:
        lines = handle.read().replace("\n+", " ").splitlines()
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1].lower() == "maziq_comp"
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0].lower() == "x" and len(words) > 5:
            ends = (words[1].lower(), words[3].lower())
            if words[5].lower() == "sky130_fd_pr__nfet_01v8" and words[2].lower() == gate and drain in ends:
                fingers.append(words[0].lower())
    if not fingers:
        raise MeasurementError(f"no input device with its gate on {gate} and drain on {drain} in {netlist}")
    return fingers


def shift_lines(run, side, instance="xcore.xcomp"):
    """Control lines that add the pre-offset to every finger of one side."""
    lines = []
    for index, finger in enumerate(input_fingers(run.tokens["$SIGNOFF_NETLIST"], side)):
        parameter = f"@m.{instance}.{finger}.msky130_fd_pr__nfet_01v8[delvto]"
        lines += [
            f"let before_{index} = {parameter}",
            f"alter {parameter} = $&before_{index} + {PRE_OFFSET}",
            f"let after_{index} = {parameter}",
            f'echo "delvto_before_{index} = $&before_{index}"',
            f'echo "delvto_after_{index} = $&after_{index}"',
        ]
    return "\n".join(lines)


def check_shift(figures):
    fingers = sorted(name[len("delvto_before_"):] for name in figures if name.startswith("delvto_before_"))
    if not fingers:
        raise MeasurementError("the run printed no pre-offset shift")
    for finger in fingers:
        shift = require(figures, f"delvto_after_{finger}") - require(figures, f"delvto_before_{finger}")
        if abs(shift - PRE_OFFSET) > 1e-6:
            raise MeasurementError(f"the pre-offset shift of finger {finger} is {shift * 1e3:.3f} mV, not {PRE_OFFSET * 1e3:.0f} mV")
    print_figure("shifted_fingers", len(fingers), "{:d}")


# ==============================================================================
# Benches
# ==============================================================================
def preoffset(run):
    log = run.simulate("preoffset", run.render("benches/preoffset.sp", SHIFT=shift_lines(run, "inp")))
    figures = read_figures(log)
    check_shift(figures)
    print_figure("pre_offset_mv", require(figures, "pre_offset_mv"))


def modeshift(run):
    for name, value in modeshift_figures(run).items():
        print_figure(name, value, "{:d}" if isinstance(value, int) else "{:.4g}")


def modeshift_figures(run):
    """Sampled comparator inputs clamped and then connected, noise off."""
    log = run.simulate("modeshift", run.render("benches/modeshift.sp", SHIFT=shift_lines(run, "inp", instance="xcomp")))
    figures = read_figures(log)
    check_shift(figures)
    result = {"correction_mv": require(figures, "correction_mv")}
    table = run.table("modeshift.dat")
    release = one_crossing(table, "v(cal)", run.vdd / 2, rising=False)
    clamped = window_inputs(table, np.arange(12, int(release / PERIOD)), prefix="")

    # a whole window from its first connected cycle, because the filters'
    # release transient is part of the shift
    connected_cycles = window_cycles(release, table["time"][-1])[:WINDOW_CYCLES]
    if len(connected_cycles) < WINDOW_CYCLES:
        raise MeasurementError(f"the modeshift run holds {len(connected_cycles)} connected cycles, not {WINDOW_CYCLES}")
    connected = window_inputs(table, connected_cycles, prefix="")
    shift = float(np.mean(connected) - np.mean(clamped))
    result.update({
        "clamped_mean_uv": float(np.mean(clamped)) * 1e6,
        "connected_mean_uv": float(np.mean(connected)) * 1e6,
        "connected_ones": float(np.mean(window_decisions(table, connected_cycles, run.vdd))),
        "connected_cycles": len(connected_cycles),
        "mode_shift_signed_uv": shift * 1e6,
        "mode_shift_uv": abs(shift) * 1e6,
    })
    return result


def startup(run):
    injection = prepare(run, "startup")
    log = run.simulate("startup", run.render(BENCHES["startup"]["deck"], TSTOP=f"{injection.stop:.4e}", SHIFT=shift_lines(run, "inp"), SEQUENCER=run.sequencer("maziq_bench_startup.vvp")))
    figures = read_figures(log)
    check_shift(figures)
    table = run.table("startup.dat")
    half = run.vdd / 2
    held = table["v(xcore.vcp)"] - table["v(xcore.vcn)"]

    # preset: both reservoirs against vpre at release
    release = one_crossing(table, "v(pre)", half, rising=False)
    at_release = {name: float(np.interp(release, table["time"], table[f"v(xcore.{name})"])) for name in ("vcp", "vcn", "vpre")}
    print_figure("preset_level_v", (at_release["vcp"] + at_release["vcn"]) / 2)
    print_figure("vpre_release_v", at_release["vpre"])
    print_figure("preset_error_mv", max(abs(at_release[name] - at_release["vpre"]) for name in ("vcp", "vcn")) * 1e3)

    print_figure("coarse_cycles", whole_count(figures, "coarse_cycles"), "{:d}")
    print_figure("settle_cycles", whole_count(figures, "settle_cycles"), "{:d}")

    # coarse step in situ: the correction gained up to the first reversal
    coarse_end = one_crossing(table, "v(gear)", half, rising=False)
    coarse = window_cycles(release, coarse_end)
    decisions = window_decisions(table, coarse, run.vdd)
    reversals = np.flatnonzero(decisions[1:] != decisions[:-1])
    if len(reversals) == 0:
        raise MeasurementError("the coarse gear ended without a reversal")
    events = int(reversals[0]) + 1
    gained = np.interp(coarse[events] * PERIOD, table["time"], held) - np.interp(coarse[0] * PERIOD, table["time"], held)
    print_figure("coarse_events", events, "{:d}")
    print_figure("coarse_step_held_uv", abs(gained) / events * 1e6)
    print_figure("coarse_step_input_uv", PRE_OFFSET / events * 1e6)
    done = one_crossing(table, "v(done)", half, rising=True)
    print_figure("held_correction_mv", np.interp(done, table["time"], held) * 1e3)
    common = (table["v(xcore.vcp)"] + table["v(xcore.vcn)"]) / 2
    print_figure("held_level_v", np.interp(done, table["time"], common))

    # offset as a decision threshold
    # The tester counts from a few cycles into the window, after the input
    # filters have settled from the clamp release. The sampled inputs carry
    # the path's own shift at zero drop (the latch kick left at the sampling
    # instant) as well as the noise, so the comparator's threshold on them is
    # printed apart. The offset of the sensor is the threshold on the noise
    # values that the source puts on the sense drop, whose mean over the
    # counted cycles is zero.
    start = one_crossing(table, "v(counting)", half, rising=True)
    end = one_crossing(table, "v(counting)", half, rising=False)
    first_measured = window_cycles(one_crossing(table, "v(cal)", half, rising=False), end)[0]
    cycles, inputs = noise_figures(table, injection, start, end)
    print_figure("settled_from_cycle", int(cycles[0] - first_measured), "{:d}")
    decisions = window_decisions(table, cycles, run.vdd)
    count = whole_count(figures, "first_window_count")
    if count != int(np.sum(np.where(decisions, 1, -1))) or len(cycles) != whole_count(figures, "first_window_cycles"):
        raise MeasurementError(f"the tester counted {count} where the waveform gives {int(np.sum(np.where(decisions, 1, -1)))} over {len(cycles)} cycles")
    print_figure("first_window_count", count, "{:d}")
    comparator, _, _ = decision_threshold(inputs, decisions)
    print_figure("comparator_threshold_uv", comparator * 1e6)
    intended = injection.intended(cycles)
    print_figure("input_shift_signed_uv", float(np.mean(inputs - intended)) * 1e6)
    print_figure("input_shift_uv", abs(float(np.mean(inputs - intended))) * 1e6)
    threshold, wrong, span = decision_threshold(intended, decisions)
    print_figure("wrong_side_decisions", wrong, "{:d}")
    print_figure("offset_span_uv", span * 1e6)

    # the count gives the same offset through the noise estimate
    offset, bounded = offset_from_count(count, len(cycles), injection.sigma)
    if bounded:
        print(f"note: every decision of the window agreed, so the count bounds the offset beyond {abs(offset) * 1e6:.0f} uV")
    else:
        print_figure("offset_count_uv", offset * 1e6)
    print_figure("offset_signed_uv", -threshold * 1e6)
    print_figure("offset_uv", abs(threshold) * 1e6)


def drift_side(run, side, injection, image):
    name = f"drift_{side}"
    log = run.simulate(name, run.render(BENCHES["drift"]["deck"], TSTOP=f"{injection.stop:.4e}", SHIFT=shift_lines(run, side), RUN=name, SEQUENCER=image))
    figures = read_figures(log)
    check_shift(figures)
    table = run.table(f"{name}.dat")
    half = run.vdd / 2
    # The last request of the calibration window completes about 20 ns into
    # the measurement window, so the hold is read from two cycles in.
    # Each end is the mean over 8 cycles, because a single reading carries
    # about 0.5 uV of ripple from each cycle's kick.
    start = one_crossing(table, "v(meter)", half, rising=True) + HOLD_DELAY
    end = one_crossing(table, "v(meter)", half, rising=False)
    held = table["v(xcore.vcp)"] - table["v(xcore.vcn)"]
    span = HOLD_AVERAGE * PERIOD
    first = np.linspace(start, start + span, HOLD_AVERAGE * 25)
    last = np.linspace(end - span, end, HOLD_AVERAGE * 25)
    begin, finish = (float(np.mean(np.interp(instants, table["time"], held))) for instants in (first, last))
    return begin, finish, (end - start - span) / PERIOD


def drift(run):
    injection = prepare(run, "drift")
    image = run.sequencer("maziq_bench_drift.vvp")
    with ThreadPoolExecutor(max_workers=2) as pool:
        sides = list(pool.map(lambda side: drift_side(run, side, injection, image), ["inp", "inn"]))

    # the two locks hold corrections of opposite sign for the same shift
    (held_one, end_one, cycles_one), (held_two, end_two, cycles_two) = sides
    spread = abs(held_one - held_two)
    if spread < 1e-3:
        raise MeasurementError(f"the two locks hold nearly the same correction ({spread * 1e3:.3f} mV)")
    gain = 2 * PRE_OFFSET / spread
    hold = min(cycles_one, cycles_two)
    change = max(abs(end_one - held_one), abs(end_two - held_two)) * WINDOW_CYCLES / hold
    print_figure("held_inp_mv", held_one * 1e3)
    print_figure("held_inn_mv", held_two * 1e3)
    print_figure("hold_cycles", round(hold), "{:d}")
    print_figure("a_cal", gain)
    print_figure("held_change_uv", change * 1e6)
    print_figure("drift_uv", change * gain * 1e6)


def whole(run, bench="whole", sigma=None, supply_rms=0.0):
    injection = prepare(run, bench, sigma, supply_rms)
    log = run.simulate("whole", run.render(BENCHES[bench]["deck"], TSTOP=f"{injection.stop:.4e}", SEQUENCER=run.sequencer("maziq_bench_top.vvp")))
    figures = read_figures(log)
    table = run.table("whole.dat")
    half = run.vdd / 2

    for name in ["coarse_cycles", "settle_cycles", "count_pos", "count_neg", "count_split", "scan_after_pos", "sign_errors", "disabled_change"]:
        print_figure(name, whole_count(figures, name), "{:d}")

    start = one_crossing(table, "v(counting)", half, rising=True)
    end = one_crossing(table, "v(counting)", half, rising=False)
    if supply_rms > 0:
        inside = (table["time"] >= start) & (table["time"] <= end)
        print_figure("supply_rms_at_vdd_mv", float(np.std(table["v(vdd)"][inside])) * 1e3)
    noise_figures(table, injection, start, end)

    # one measurement window and one calibration window
    if supply_rms > 0:
        print("note: no power figure, because the supply noise is a current through vvdd")
        return figures
    start = one_crossing(table, "v(meter)", half, rising=True)
    end = one_crossing(table, "v(meter)", half, rising=False)
    inside = (table["time"] >= start) & (table["time"] <= end)
    time = table["time"][inside]
    current = -(table["i(vvdd)"][inside] + table["i(vdomain)"][inside])
    average = np.sum((current[1:] + current[:-1]) / 2 * np.diff(time)) / (time[-1] - time[0])
    print_figure("power_uw", average * run.vdd * 1e6)
    return figures


def supply(run):
    """The whole bench with 10 mV rms of seeded supply noise, beside the model's prediction."""
    import model as model_bench
    from maziq import model

    noise = model_bench.comparator_noise(run)
    figures = whole(run, "supply", noise["noise_uv"] * 1e-6, SUPPLY_RMS)

    # the count pair read as an offset, with the model's total noise
    pumps = model_bench.pump(run)
    taps, _, _ = model_bench.input_path(run)
    held = PRE_OFFSET / pumps["a_cal"] + noise["balance_correction_mv"] * 1e-3
    coupling = model_bench.supply_coupling(run, model_bench.preset_level(pumps), held)
    values = model_bench.parameters(noise, pumps, coupling, taps)
    values = dataclasses.replace(values, offset=values.offset + PRE_OFFSET)
    sigma_t = values.total_noise
    print_figure("sigma_t_uv", sigma_t * 1e6)
    counted = 128
    transistor = [offset_from_count(whole_count(figures, name), counted, sigma_t)[0] for name in ("count_pos", "count_neg")]
    print_figure("offset_from_counts_uv", (transistor[0] + transistor[1]) / 2 * 1e6)

    # the model at the same case: no pre-offset, 10 mV on VDD, +/-1 mV
    runs = 64
    splits, offsets = [], []
    for drop in (1e-3, -1e-3):
        result = model.simulate(values, runs, 1, seed=(21, run.seed), drop=drop)
        splits.append(result.counts * counted / values.window_cycles)
        offsets.append(result.start_offset)
    # 128 of the window's 200 decisions, scaled on the mean
    split = splits[0] - splits[1]
    print_figure("model_count_split_mean", float(np.mean(split)))
    start_offsets = np.concatenate(offsets)
    print_figure("model_offset_mean_uv", float(np.mean(start_offsets)) * 1e6)
    print_figure("model_offset_sigma_uv", float(np.std(start_offsets, ddof=1)) * 1e6)


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in COMMANDS:
        print(f"usage: transient.py {{{'|'.join(COMMANDS)}}}", file=sys.stderr)
        return 2
    run = Run()
    {"preoffset": preoffset, "modeshift": modeshift, "startup": startup, "drift": drift, "whole": whole, "supply": supply}[sys.argv[1]](run)
    if run.unjudged():
        raise MeasurementError(f"time reversals of {', '.join(run.unjudged())} were not judged against the saved waveform")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasurementError, OSError, KeyError, ValueError) as error:
        print(f"transient: {error}", file=sys.stderr)
        sys.exit(1)
