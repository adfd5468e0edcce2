#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# noise_transient.py : comparator noise read from decision probabilities
# ------------------------------------------------------------------------------
import os
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np
from scipy.optimize import minimize
from scipy.special import ndtr

sys.path.insert(0, os.getcwd())
sys.path.insert(0, os.path.join(os.getcwd(), "benches"))

from maziq.measure import MeasurementError, read_figures, require
from transient import Run

# ==============================================================================
# Settings
# ==============================================================================
PERIOD      = 25e-9
FIRST_RISE  = 1e-9
READ_DELAY  = 11e-9        # dec has settled 9 ns after a rise at every corner
LEAD        = 3.5e-9       # noise before a rise, about four preamplifier time constants
TRAIL       = 2.5e-9       # noise after a rise, until the latch outputs have split
STEP        = 100e-12      # noise grid, with the roll-off of linear interpolation sized in
LEVELS      = np.linspace(-2, 2, 7)
DECISIONS   = int(float(os.environ.get("SIGNOFF_DECISIONS", "2000")))   # at each level, over both processes
PROCESSES   = 2
SEED        = 20261
TRIP_STEPS  = 14
TRIP_CYCLES = 3

# Device noise enters as a current between the two nets of each dominant
# device. Devices that share both nets (a diode load and the cross-coupled
# load beside it) share one source.
PAIRS = [
    ("an", "tail"), ("ap", "tail"),
    ("an", "vdd"), ("ap", "vdd"),
    ("an", "foot"), ("ap", "foot"),
    ("ltail", "outp"), ("ltail", "outn"),
    ("outp", "vdd"), ("outn", "vdd"),
]
# The calibration pair conducts only while the foot is switched on, so its
# noise is injected only before each rise.
LOW_PHASE_ONLY = {("an", "foot"), ("ap", "foot")}

# Scales of the preamplifier and latch sources, 1 unless a run sets them
# (--at preamp_noise=0) to read one group alone.
PREAMP_NOISE = float(os.environ.get("SIGNOFF_PREAMP_NOISE", "1"))
LATCH_NOISE  = float(os.environ.get("SIGNOFF_LATCH_NOISE", "1"))


def group_scale(pair):
    return PREAMP_NOISE if pair[0] in ("an", "ap") else LATCH_NOISE


def node(instance, net):
    """A net of a comparator instance as the top level names it; vdd is a port."""
    return net if net == "vdd" else f"{instance}.{net}"


# ==============================================================================
# Device noise from the noise bench
# ==============================================================================
def comparator_devices(netlist):
    """(drain, gate, source) of every MOSFET of maziq_comp, by instance name."""
    devices, inside = {}, False
    with open(netlist) as handle:
        lines = handle.read().replace("\n+", " ").splitlines()
    for line in lines:
        words = line.lower().split()
        if not words:
            continue
        if words[0] == ".subckt":
            inside = words[1] == "maziq_comp"
        elif words[0] == ".ends":
            inside = False
        elif inside and words[0][0] == "x" and len(words) > 5 and words[5].startswith("sky130_fd_pr__"):
            devices[words[0]] = (words[1], words[2], words[3])
    if not devices:
        raise MeasurementError(f"no maziq_comp devices in {netlist}")
    return devices


def sizing_deck(run):
    """The noise bench with device contributions and a transfer for each pair."""
    title, _, body = run.render("benches/noise.sp").partition("\n")
    sources = [f"Itn{index} {node('xdut', first)} {node('xdut', second)} dc 0 ac 0" for index, (first, second) in enumerate(PAIRS)]
    body = body.replace(".param latch_level", "\n".join(sources) + "\n\n.param latch_level", 1)
    transfers = ["alter vin acmag=0"]
    for index in range(len(PAIRS)):
        transfers += [
            f"alter itn{index} acmag=1",
            "ac dec 20 100k 100G",
            f"wrdata {run.folder}/transfer{index}.txt v(xdut.outp)-v(xdut.outn)",
            f"alter itn{index} acmag=0",
        ]
    pattern = re.compile(r"^(noise v\(xdut\.outp, xdut\.outn\) vin dec 20 100k 100G)$", re.M)
    if not pattern.search(body):
        raise MeasurementError("benches/noise.sp no longer holds the expected noise line")
    # The integrated plot is current just after the analysis.
    body = pattern.sub(lambda match: f"{match.group(1)} 1\nprint all > {run.folder}/contributions.txt", body)
    body = body.replace("echo \"vn_in_uv = $&vn_in_uv\"", "echo \"vn_in_uv = $&vn_in_uv\"\n" + "\n".join(transfers), 1)
    return f"{title}\n.include {run.tokens['$SIGNOFF_HEADER']}\n.include {run.tokens['$SIGNOFF_NETLIST']}\n{body}"


def contributions(run, devices):
    """Integrated output noise power of each pair's devices, and of all devices."""
    power, total = {pair: 0.0 for pair in PAIRS}, None
    with open(os.path.join(run.folder, "contributions.txt")) as handle:
        for line in handle:
            match = re.match(r"\s*onoise_total(\S*)\s*=\s*(\S+)", line)
            if not match:
                continue
            value = float(match.group(2))
            if match.group(1) == "":
                total = value ** 2
                continue
            device = re.fullmatch(r"\.m\.xdut\.(x\w+)\.m[^.]+", match.group(1))
            if not device:
                continue
            drain, _, source = devices[device.group(1)]
            for pair in PAIRS:
                if {drain, source} == set(pair):
                    power[pair] += value ** 2
    if total is None:
        raise MeasurementError("the noise bench printed no onoise_total")
    return power, total


def transfer_power(run, index):
    """Integral over frequency of the squared transfer from a pair's current to the output.

    The second value weights it with the spectrum of linear interpolation
    between independent values STEP apart, sinc^4, which the injected
    current has.
    """
    data = np.loadtxt(os.path.join(run.folder, f"transfer{index}.txt"), ndmin=2)
    frequency, real, imaginary = data[:, 0], data[:, 1], data[:, 2]
    power = real ** 2 + imaginary ** 2
    return np.trapezoid(power, frequency), np.trapezoid(power * np.sinc(frequency * STEP) ** 4, frequency)


def size_sources(run):
    figures = read_figures(run.simulate("sizing", sizing_deck(run)))
    devices = comparator_devices(run.tokens["$SIGNOFF_NETLIST"])
    power, total = contributions(run, devices)
    density, weight = {}, {}
    for index, pair in enumerate(PAIRS):
        flat, shaped = transfer_power(run, index)
        density[pair] = power[pair] / shaped
        weight[pair] = shaped / flat
    covered = sum(power.values()) / total
    gain = require(figures, "gain_lf")
    print(f"vn_in_uv = {require(figures, 'vn_in_uv'):.2f}")
    print(f"gain_lf = {gain:.4g}")
    print(f"covered_fraction = {covered:.4f}")
    for pair in PAIRS:
        share = power[pair] / total
        print(f"share_{pair[0]}_{pair[1]} = {share:.4f}")
        print(f"density_{pair[0]}_{pair[1]}_pa = {np.sqrt(density[pair]) * 1e12:.4g}")
        print(f"grid_weight_{pair[0]}_{pair[1]} = {weight[pair]:.4f}")
    calibration = sum(power[pair] for pair in LOW_PHASE_ONLY)
    print(f"vn_in_without_calibration_uv = {np.sqrt(total - calibration) / gain * 1e6:.2f}")
    included = np.sqrt(sum(power[pair] * group_scale(pair) ** 2 for pair in PAIRS)) / gain
    print(f"vn_in_injected_uv = {included * 1e6:.2f}")
    return figures, density, included


# ==============================================================================
# Transient decks
# ==============================================================================
def instance_lines(run, index, level, noise_file=None, sigmas=None):
    lines = [
        f"Vip{index}  inp{index} vdd dc {level / 2:.9g}",
        f"Vin{index}  inn{index} vdd dc {-level / 2:.9g}",
        f"Rclk{index} clkd clk{index} 200",
        f"XDUT{index} inp{index} inn{index} vcp vcn clk{index} vbn vbc dec{index} decided{index} vdd 0 maziq_comp",
        f"CL{index}   dec{index} 0 5f",
    ]
    if noise_file:
        ports = " ".join(f"nz{index}_{source} 0" for source in range(len(PAIRS)))
        zeros = " ".join("0" for _ in PAIRS)
        scales = " ".join(f"{sigma:.6g}" for sigma in sigmas)
        lines += [
            f".model noise{index} filesource (file=\"{noise_file}\" amploffset=[{zeros}] amplscale=[{scales}]",
            "+ timeoffset=0 timescale=1e-12 timerelative=false amplstep=false)",
            f"Anz{index} %vd([{ports}]) noise{index}",
        ]
        for source, (first, second) in enumerate(PAIRS):
            lines.append(f"Gnz{index}_{source} {node(f'xdut{index}', first)} {node(f'xdut{index}', second)} nz{index}_{source} 0 1")
    return lines


def grid_source(path, cycles):
    """A PWL source with a corner at every noise point, so that each is a breakpoint.

    The file sources set no breakpoints of their own, and the solver then
    stepped over about a third of the noise values.
    """
    offsets = np.arange(-LEAD, TRAIL + STEP / 2, STEP)
    times = np.concatenate([FIRST_RISE + cycle * PERIOD + offsets for cycle in range(1, cycles)])
    values = np.arange(len(times)) % 2
    with open(path, "w") as handle:
        handle.write("Vgrid grid 0 pwl(0 0\n")
        for time, value in zip(times, values):
            handle.write(f"+ {time:.6e} {value}\n")
        handle.write("+ )\nRgrid grid 0 1meg\n")


def transient_deck(run, name, levels, cycles, vcp, vcn, noise_files=None, sigmas=None):
    instances = []
    if noise_files:
        grid = os.path.join(run.folder, "grid.inc")
        grid_source(grid, cycles)
        instances.append(f".include {grid}")
    for index, level in enumerate(levels):
        instances += instance_lines(run, index, level, noise_files and noise_files[index], sigmas)
        instances.append("")
    saves = " ".join(f"v(dec{index})" for index in range(len(levels)))
    # Without noise the maximum step is the comp bench's. With noise the grid
    # sets it inside each window, and the latch has decided before a window
    # ends, so a longer step is safe between windows.
    text = run.render("benches/noise_transient.sp", VCP=f"{vcp:.9g}", VCN=f"{vcn:.9g}", INSTANCES="\n".join(instances),
                      SAVES=saves, STOP=f"{FIRST_RISE + cycles * PERIOD:.6g}", TMAX="20p" if noise_files is None else "0.2n",
                      OUTPUT=os.path.join(run.folder, f"{name}.txt"))
    title, _, body = text.partition("\n")
    return f"{title}\n.include {run.tokens['$SIGNOFF_HEADER']}\n.include {run.tokens['$SIGNOFF_NETLIST']}\n{body}"


def decisions(run, name, count, cycles, first_cycle):
    data = np.loadtxt(os.path.join(run.folder, f"{name}.txt"), ndmin=2)
    time = data[:, 0]
    reads = FIRST_RISE + np.arange(first_cycle, cycles) * PERIOD + READ_DELAY
    result = []
    for index in range(count):
        level = np.interp(reads, time, data[:, 2 * index + 1])
        if np.any(np.abs(level - run.vdd / 2) < 0.3 * run.vdd):
            raise MeasurementError(f"{name}: dec{index} is not settled at a read instant")
        result.append(level > run.vdd / 2)
    return np.array(result)


def trip_point(run, vcp, vcn):
    """Static input at which the noiseless comparator turns over, read in the third cycle."""
    low, high = -2e-3, 2e-3
    for step in range(TRIP_STEPS):
        middle = (low + high) / 2
        run.simulate("trip", transient_deck(run, "trip", [middle], TRIP_CYCLES, vcp, vcn))
        if decisions(run, "trip", 1, TRIP_CYCLES, TRIP_CYCLES - 1)[0, 0]:
            high = middle
        else:
            low = middle
    return (low + high) / 2


def noise_file(path, cycles, seed_sequence):
    """Seeded independent values on the grid in a window about each rise, zero between."""
    generator = np.random.default_rng(seed_sequence)
    offsets = np.arange(-LEAD, TRAIL + STEP / 2, STEP)
    low_phase = np.array([pair in LOW_PHASE_ONLY for pair in PAIRS])
    rows = [np.zeros(len(PAIRS) + 1)]
    for cycle in range(1, cycles):
        rise = FIRST_RISE + cycle * PERIOD
        values = generator.standard_normal((len(offsets), len(PAIRS)))
        values[[0, -1], :] = 0
        values[np.ix_(offsets > 0, low_phase)] = 0
        rows.append(np.column_stack([np.round((rise + offsets) * 1e12), values]))
    np.savetxt(path, np.vstack(rows), fmt=["%d"] + ["%.4f"] * len(PAIRS))


# ==============================================================================
# Fit
# ==============================================================================
def probit_fit(inputs, outcomes, previous=None):
    """Maximum-likelihood fit of a Gaussian CDF to single decisions.

    With previous given, the fit adds a lean towards the last decision of the
    same comparator, in volts. Returns mean, sigma, the sigma's standard
    error and the lean.
    """
    scale = np.std(inputs)
    lean_sign = np.zeros_like(inputs) if previous is None else 2.0 * previous - 1

    def negative_log_likelihood(parameters):
        mean, log_sigma, lean = parameters
        argument = (inputs - mean + lean * scale * lean_sign) / (np.exp(log_sigma) * scale)
        probability = np.clip(ndtr(argument), 1e-12, 1 - 1e-12)
        return -np.sum(np.where(outcomes, np.log(probability), np.log(1 - probability)))

    start = [np.mean(inputs), 0.0, 0.0]
    result = minimize(negative_log_likelihood if previous is not None else lambda p: negative_log_likelihood([p[0], p[1], 0.0]),
                      start if previous is not None else start[:2], method="Nelder-Mead",
                      options={"xatol": 1e-7, "fatol": 1e-9, "maxiter": 4000})
    parameters = list(result.x) + ([] if previous is not None else [0.0])
    mean, log_sigma, lean = parameters
    # curvature of the likelihood in log sigma gives the relative error of sigma
    delta = 1e-3
    curvature = (negative_log_likelihood([mean, log_sigma + delta, lean]) - 2 * negative_log_likelihood(parameters)
                 + negative_log_likelihood([mean, log_sigma - delta, lean])) / delta ** 2
    sigma = np.exp(log_sigma) * scale
    return mean, sigma, sigma / np.sqrt(max(curvature, 1e-12)), lean * scale


# ==============================================================================
# Bench
# ==============================================================================
def main():
    run = Run()
    figures, density, injected = size_sources(run)
    estimate = require(figures, "vn_in_uv") * 1e-6
    level = require(figures, "reservoir_level_v")
    correction = require(figures, "correction_mv") * 1e-3
    vcp, vcn = level + correction / 2, level - correction / 2

    trip = trip_point(run, vcp, vcn)
    print(f"trip_uv = {trip * 1e6:.2f}")
    inputs = trip + LEVELS * estimate

    # Each process carries every level for half of the decisions, from its
    # own branch of the seed.
    cycles = DECISIONS // PROCESSES + 1
    sigmas = [group_scale(pair) * np.sqrt(density[pair] / (2 * STEP)) for pair in PAIRS]
    seeds = np.random.SeedSequence(SEED).spawn(PROCESSES * len(inputs))
    jobs = []
    for process in range(PROCESSES):
        files = []
        for index in range(len(inputs)):
            path = os.path.join(run.folder, f"noise{process}_{index}.txt")
            noise_file(path, cycles, seeds[process * len(inputs) + index])
            files.append(path)
        name = f"decisions{process}"
        jobs.append((name, transient_deck(run, name, inputs, cycles, vcp, vcn, files, sigmas)))
    with ThreadPoolExecutor(PROCESSES) as pool:
        list(pool.map(lambda job: run.simulate(*job), jobs))
    outcomes = [decisions(run, name, len(inputs), cycles, 1) for name, _ in jobs]
    ones = sum(result.sum(axis=1) for result in outcomes)
    totals = np.full(len(inputs), PROCESSES * (cycles - 1))
    for index in range(len(inputs)):
        print(f"level{index}_uv = {(inputs[index] - trip) * 1e6:.2f}")
        print(f"level{index}_ones = {int(ones[index])}")

    # every decision with its input, and the one before it for the memory fit
    levels = np.concatenate([np.repeat(inputs, result.shape[1]) for result in outcomes])
    flat = np.concatenate([result.ravel() for result in outcomes])
    later = np.concatenate([np.repeat(inputs, result.shape[1] - 1) for result in outcomes])
    current = np.concatenate([result[:, 1:].ravel() for result in outcomes])
    before = np.concatenate([result[:, :-1].ravel() for result in outcomes])
    for process in range(PROCESSES):
        for index in range(len(inputs)):
            os.remove(os.path.join(run.folder, f"noise{process}_{index}.txt"))

    mean, sigma, error, _ = probit_fit(levels, flat)
    print(f"decisions = {int(totals.sum())}")
    print(f"fit_mean_uv = {(mean - trip) * 1e6:.2f}")
    print(f"sigma_fit_uv = {sigma * 1e6:.2f}")
    print(f"sigma_error_uv = {error * 1e6:.2f}")
    print(f"sigma_ratio = {sigma / injected:.4f}")
    _, sigma_memory, error_memory, lean = probit_fit(later, current, before)
    print(f"sigma_with_memory_uv = {sigma_memory * 1e6:.2f}")
    print(f"sigma_with_memory_error_uv = {error_memory * 1e6:.2f}")
    print(f"lean_to_last_uv = {lean * 1e6:.2f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(usage.ru_utime + usage.ru_stime) / 60:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasurementError, OSError, KeyError, ValueError) as error:
        print(f"noise_transient: {error}", file=sys.stderr)
        sys.exit(1)
