# ------------------------------------------------------------------------------
# model.py : behavioural model of the sensor, vectorised over runs
# ------------------------------------------------------------------------------
import argparse
import math
import sys
from dataclasses import dataclass, field

import numpy as np
from scipy.signal import fftconvolve
from scipy.special import ndtr

from maziq.measure import MeasurementError
from maziq.sequencer import CALIBRATE, COUNT_MAX, COUNT_MIN, MEASURE, Sequencer

CLOCK_HZ = 40e6
SUPPLY_RMS = 10e-3          # white from DC to 20 MHz, the Nyquist rate of the clock
RESET_CYCLES = 4            # tester timing of the transistor benches
IDLE_CYCLES = 2


# ==============================================================================
# Parameters
# ==============================================================================
@dataclass(frozen=True)
class Move:
    """Move of one reservoir, linear in its level.

    A pump event shares the transfer node's charge with the reservoir, so it
    moves the reservoir a fixed fraction of the way toward the source level:
    move(V) = rate (source - V), written about a reference level as
    move(V) = at_reference - rate (V - reference). Leakage between events
    has the same form. A fixed step has rate 0.
    """
    at_reference: float
    rate: float = 0.0
    reference: float = 0.0

    def move(self, level):
        return self.at_reference - self.rate * (level - self.reference)

    @property
    def source(self):
        return self.reference + self.at_reference / self.rate if self.rate else math.copysign(math.inf, self.at_reference)

    @classmethod
    def fit(cls, levels, moves, reference):
        """Least-squares line through moves measured at several levels."""
        levels, moves = np.asarray(levels, float), np.asarray(moves, float)
        if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(moves))):
            raise MeasurementError("a pump step or its level is not finite")
        slope, at_reference = np.polyfit(levels - reference, moves, 1)
        return cls(float(at_reference), float(-slope), float(reference))


@dataclass(frozen=True)
class Gear:
    up: Move
    down: Move


@dataclass(frozen=True)
class Parameters:
    sigma: float                    # comparator noise, V rms at the input
    a_cal: float                    # calibration gain, input V per V of vcp - vcn
    offset: float                   # comparator offset, pre-offset included, V at the input
    preset_level: float             # vpre
    coarse: Gear
    fine: Gear
    leak: Move = Move(0.0)          # per cycle
    clamped_shift: float = 0.0      # mean of the sampled inputs while clamped, noise off
    connected_shift: float = 0.0    # the same while connected to the filters
    k_ps: float = 0.0               # input V per V of VDD, correction held
    supply_rms: float = SUPPLY_RMS
    path_taps: tuple = ()           # input-path response to VDD, per cycle
    path_lead: int = 0              # taps ahead of the present sample
    sequencer: dict = field(default_factory=dict)

    def __post_init__(self):
        if not self.sigma >= 0 or not math.isfinite(self.sigma):
            raise MeasurementError(f"comparator noise must be a finite non-negative value ({self.sigma})")
        if not self.a_cal > 0:
            raise MeasurementError(f"calibration gain must be positive ({self.a_cal})")
        for name in ("offset", "preset_level", "k_ps", "supply_rms", "clamped_shift", "connected_shift"):
            if not math.isfinite(getattr(self, name)):
                raise MeasurementError(f"{name} is not finite")

    @property
    def window_cycles(self):
        return self.sequencer.get("window_cycles", 200)

    @property
    def path_rms(self):
        return self.supply_rms * float(np.sqrt(np.sum(np.square(self.path_taps))))

    @property
    def total_noise(self):
        """sigma_t: comparator, supply through k_ps and supply through the input path."""
        return math.sqrt(self.sigma ** 2 + (self.k_ps * self.supply_rms) ** 2 + self.path_rms ** 2)


# ==============================================================================
# Comparator
# ==============================================================================
def decide(effective, sigma, uniform):
    """A one with probability Phi(effective / sigma); a noiseless latch decides the sign."""
    if sigma == 0:
        return effective > 0
    return uniform < ndtr(effective / sigma)


def local_gain(effective, sigma):
    """Slope of the expected up/down count per cycle, 2 phi(x / sigma) / sigma, per volt."""
    if sigma == 0:
        raise MeasurementError("a noiseless comparator has no gain")
    z = effective / sigma
    return 2 * np.exp(-0.5 * z * z) / (math.sqrt(2 * math.pi) * sigma)


# ==============================================================================
# Supply noise
# ==============================================================================
class SupplyNoise:
    """White VDD noise, one sample a cycle, and its image through the input path.

    Noise white to half the clock rate is fully described by one sample a
    cycle, so the input path acts on it as the sampled response tap[j],
    where tap j weighs the sample j - lead cycles back. Samples are drawn in
    (cycles, runs) order, so any split into blocks draws the same sequence.
    """

    def __init__(self, runs, rms, taps, lead, generator):
        self.runs, self.rms, self.generator = runs, rms, generator
        self.taps = np.asarray(taps, float)
        self.lead = lead
        if len(self.taps) and not 0 <= lead < len(self.taps):
            raise MeasurementError(f"the input path leads by {lead} of its {len(self.taps)} taps")
        if not np.all(np.isfinite(self.taps)):
            raise MeasurementError("the input path response is not finite")
        self.buffer = self._draw(len(self.taps) - 1) if len(self.taps) else None

    def _draw(self, cycles):
        return self.rms * self.generator.standard_normal((cycles, self.runs))

    def next(self, cycles):
        """VDD samples and the input path's output, each (cycles, runs)."""
        if not len(self.taps):
            return self._draw(cycles), np.zeros((cycles, self.runs))
        self.buffer = np.concatenate([self.buffer, self._draw(cycles)])
        path = fftconvolve(self.buffer, self.taps[:, None], mode="valid", axes=0)
        past = len(self.taps) - 1 - self.lead
        white = self.buffer[past:past + cycles]
        self.buffer = self.buffer[cycles:]
        return white, path


# ==============================================================================
# Sensor
# ==============================================================================
class Sensor:
    """Comparator, twin pumps, input path and sequencer, over independent runs.

    Each cycle the comparator decides on
        x = v_in + v_os + A_cal (vcp - vcn) + k_ps v_dd + h * v_dd + v_s,
    where v_in and the input path term h * v_dd reach it only while the
    clamp is open, and v_s is the systematic shift of the sampled inputs,
    one value while clamped and another while connected to the filters.
    Calibration nulls the clamped one, so the connected one less the
    clamped one (the mode shift) stays in the offset. The calibration pair
    shares the input pair's drains, so
    vcp acts as inp does. An up request raises vcp and lowers vcn. A request
    issued on a falling edge moves the reservoirs after the next decision,
    so the loop has one cycle of latency.
    """

    def __init__(self, parameters, runs, seed, injected=None):
        self.p = parameters
        self.runs = runs
        decisions, supply = np.random.SeedSequence(seed).spawn(2)
        self.uniform = np.random.default_rng(decisions)
        self.supply = SupplyNoise(runs, parameters.supply_rms, parameters.path_taps, parameters.path_lead, np.random.default_rng(supply))
        self.injected = None if injected is None else np.asarray(injected, float)
        self.sequencer = Sequencer(runs, **parameters.sequencer)
        self.vcp = np.full(runs, parameters.preset_level)
        self.vcn = np.full(runs, parameters.preset_level)
        self.dec = np.zeros(runs, dtype=bool)
        self.request = (np.zeros(runs, bool), np.zeros(runs, bool), np.ones(runs, bool))
        self.edges = np.zeros(runs, dtype=np.int64)

    # ==========================================================================
    # Analog state
    # ==========================================================================
    def effective(self, drop, white, path, measuring):
        held = self.p.offset + self.p.a_cal * (self.vcp - self.vcn) + self.p.k_ps * white
        return held + np.where(measuring, drop + path + self.p.connected_shift, self.p.clamped_shift)

    def _event(self, level, raise_, lower, coarse):
        gear_up = np.where(coarse, self.p.coarse.up.move(level), self.p.fine.up.move(level))
        gear_down = np.where(coarse, self.p.coarse.down.move(level), self.p.fine.down.move(level))
        return np.where(raise_, gear_up, np.where(lower, gear_down, 0.0))

    def _pump(self, active):
        up, dn, coarse = self.request
        up, dn = up & active, dn & active
        vcp = self.vcp + self._event(self.vcp, up, dn, coarse)
        vcn = self.vcn + self._event(self.vcn, dn, up, coarse)
        self.vcp, self.vcn = vcp, vcn

    def _leak(self, active):
        self.vcp = np.where(active, self.vcp + self.p.leak.move(self.vcp), self.vcp)
        self.vcn = np.where(active, self.vcn + self.p.leak.move(self.vcn), self.vcn)

    def _drop(self, drop):
        if self.injected is None:
            return drop
        return drop + self.injected[np.minimum(self.edges, len(self.injected) - 1)]

    # ==========================================================================
    # One cycle, stepped
    # ==========================================================================
    def step(self, white, path, active, drop=0.0, test_en=True, in_reset=False):
        sequencer = self.sequencer
        if in_reset:
            self.edges += active
            return

        preset = active & sequencer.pre
        self.vcp = np.where(preset, self.p.preset_level, self.vcp)
        self.vcn = np.where(preset, self.p.preset_level, self.vcn)

        # decision in the high phase
        x = self.effective(self._drop(drop), white, path, ~sequencer.cal)
        uniform = self.uniform.random(self.runs)
        self.dec = np.where(active & sequencer.comp_en, decide(x, self.p.sigma, uniform), self.dec)

        # last request's second pulse, after the decision
        self._pump(active)
        self._leak(active)

        # falling edge, with stopped runs put back
        frozen = ~active
        saved = {name: value.copy() for name, value in _registers(sequencer).items()} if frozen.any() else None
        sequencer.fall(self.dec, test_en=test_en)
        if saved is not None:
            for name, value in saved.items():
                getattr(sequencer, name)[frozen] = value[frozen]
        self.request = (sequencer.up.copy(), sequencer.dn.copy(), sequencer.gear.copy())
        self.edges += active

    def cycles(self, count, drop=0.0):
        white, path = self.supply.next(count)
        active = np.ones(self.runs, bool)
        for index in range(count):
            self.step(white[index], path[index], active, drop)

    # ==========================================================================
    # Start-up
    # ==========================================================================
    def start(self, limit=8192):
        """Reset, enable, and step every run to its first measurement window.

        A run that reaches DONE is held there, clock stopped, until the
        slowest has too, so all of them then share the window schedule.
        Returns settle and coarse cycles as the startup tester counts them.
        """
        active = np.ones(self.runs, bool)
        preset_end = np.full(self.runs, -1)
        settle = np.full(self.runs, -1)
        coarse = np.zeros(self.runs, dtype=np.int64)
        for cycle in range(limit):
            white, path = self.supply.next(1)
            was_pre = self.sequencer.pre.copy()
            self.step(white[0], path[0], active, test_en=cycle >= RESET_CYCLES + IDLE_CYCLES, in_reset=cycle < RESET_CYCLES)
            counting = active & (preset_end >= 0)
            coarse += counting & self.sequencer.gear
            preset_end = np.where(active & was_pre & ~self.sequencer.pre, self.edges, preset_end)
            reached = active & self.sequencer.done & (self.sequencer.mode == MEASURE)
            settle = np.where(reached, self.edges - preset_end, settle)
            active &= ~reached
            if not active.any():
                return settle, coarse
        raise MeasurementError(f"{int(active.sum())} of {self.runs} runs reached no DONE within {limit} cycles")

    # ==========================================================================
    # Measurement window, drawn in bulk
    # ==========================================================================
    def measure(self, drop=0.0):
        """One measurement window for every run at once.

        No request is issued in a measurement window, so its decisions do not
        act on the reservoirs and are drawn together. The reservoirs take the
        last calibration request after the first decision and then leak, as
        stepped cycles would, and the sequencer takes the window as 200 falling
        edges would, draw for draw.
        Returns the window's count change, its gain in counts per volt and its
        mean input-referred offset.
        """
        sequencer = self.sequencer
        length = self.p.window_cycles
        if not (np.all(sequencer.mode == MEASURE) and np.all(sequencer.cycle == 0)):
            raise MeasurementError("a measurement window must start with every run at its first cycle")
        white, path = self.supply.next(length)
        active = np.ones(self.runs, bool)

        held = np.empty((length, self.runs))
        for index in range(length):
            held[index] = self.p.offset + self.p.a_cal * (self.vcp - self.vcn) + self.p.connected_shift
            if index == 0:
                self._pump(active)
                self.request = (np.zeros(self.runs, bool), np.zeros(self.runs, bool), self.request[2])
            self._leak(active)

        drops = drop if self.injected is None else drop + self.injected[np.minimum(self.edges[None, :] + np.arange(length)[:, None], len(self.injected) - 1)]
        x = held + self.p.k_ps * white + drops + path
        decisions = decide(x, self.p.sigma, self.uniform.random((length, self.runs)))
        before = sequencer.count.copy()
        advance_measurement(sequencer, decisions)
        pending = np.where(sequencer.window_valid, np.clip(before + sequencer.window, COUNT_MIN, COUNT_MAX), before)
        self.dec = decisions[-1]
        self.request = (sequencer.up.copy(), sequencer.dn.copy(), sequencer.gear.copy())
        self.edges += length
        gain = local_gain(x, self.p.sigma).sum(axis=0) if self.p.sigma > 0 else np.zeros(self.runs)
        return pending - before, gain, held.mean(axis=0)


# ==============================================================================
# Sequencer helpers
# ==============================================================================
def _registers(sequencer):
    return {name: value for name, value in vars(sequencer).items() if isinstance(value, np.ndarray)}


def advance_measurement(sequencer, decisions):
    """A whole measurement window in one update, register for register.

    Equal to one fall() per row of decisions (cycles, runs) with TEST_EN high
    and SCAN_EN low: the window register sums the decisions, a valid window
    joins the count with saturation, and the next calibration window begins.
    """
    decisions = np.asarray(decisions, dtype=bool)
    if decisions.shape != (sequencer.window_cycles, sequencer.runs):
        raise MeasurementError(f"a window takes {sequencer.window_cycles} decisions a run, not {decisions.shape[0]}")
    if not (np.all(sequencer.mode == MEASURE) and np.all(sequencer.cycle == 0) and np.all(sequencer.test_sync)):
        raise MeasurementError("every run must be enabled and at the first cycle of a measurement window")
    window = sequencer.window + np.sum(np.where(decisions, 1, -1), axis=0)
    sequencer.window = window
    sequencer.mode = np.full(sequencer.runs, CALIBRATE, dtype=np.int64)
    sequencer.cycle = np.zeros(sequencer.runs, dtype=np.int64)
    if not sequencer.carry_net:
        sequencer.net = np.zeros(sequencer.runs, dtype=np.int64)
    sequencer.up = np.zeros(sequencer.runs, dtype=bool)
    sequencer.dn = np.zeros(sequencer.runs, dtype=bool)


# ==============================================================================
# Runs
# ==============================================================================
@dataclass
class Result:
    counts: np.ndarray          # count over the counted windows, per run
    gain: np.ndarray            # counts per volt over the same windows
    start_offset: np.ndarray    # input-referred offset of the first window
    settle: np.ndarray
    coarse: np.ndarray
    window_offsets: np.ndarray  # (windows, runs)


def simulate(parameters, runs, windows, seed, drop=0.0, injected=None):
    """Start-up, one window pair that sets the start-up offset, then counted windows."""
    sensor = Sensor(parameters, runs, seed, injected)
    settle, coarse = sensor.start()
    if windows == 0:
        return Result(np.zeros(runs), np.zeros(runs), np.full(runs, np.nan), settle, coarse, np.zeros((0, runs)))
    _, _, start_offset = sensor.measure(drop)
    window_length = parameters.window_cycles
    sensor.cycles(window_length, drop)

    counts = np.zeros(runs, dtype=np.int64)
    gain = np.zeros(runs)
    offsets = np.empty((windows, runs))
    for window in range(windows):
        change, window_gain, offsets[window] = sensor.measure(drop)
        counts += change
        gain += window_gain
        sensor.cycles(window_length, drop)
    return Result(counts, gain, start_offset, settle, coarse, offsets)


MEASURED_CYCLES = 2 ** 20
WINDOWS_2_20 = math.ceil(MEASURED_CYCLES / 200)     # 5243 = 49 x 107
SETTLED_WINDOWS = 4         # windows of each segment left out of the stationary estimate
CORRELATION_LAGS = 40


def window_count(window_cycles):
    """Measurement windows in a reading of 2^20 cycles."""
    return math.ceil(MEASURED_CYCLES / window_cycles)


def stationary_spread(window_offsets, windows, cycles, gain):
    """sigma of one reading from the held offsets' autocovariance and the count's own spread.

    The held offset of each window is taken as a stationary sequence once the
    start-up has faded, so the spread of its mean over a whole reading is the
    sum of its autocovariance, which many short segments estimate with far
    less scatter than the spread over a few seeds. The decisions add their
    binomial spread, cycles / gain^2.
    """
    settled = window_offsets[SETTLED_WINDOWS:]
    if len(settled) < 2:
        raise MeasurementError("too few windows a segment for the stationary estimate")
    deviation = settled - np.mean(settled)
    lags = min(CORRELATION_LAGS, len(settled) - 1)
    covariance = [float(np.mean(deviation[lag:] * deviation[:len(deviation) - lag])) for lag in range(lags)]
    residual = max(covariance[0] + 2 * sum(covariance[1:]), 0.0) / windows
    return math.sqrt(residual + cycles / gain ** 2), math.sqrt(residual), covariance[1] / covariance[0] if covariance[0] else 0.0


def resolution(parameters, seeds=30, segments=107, seed=0):
    """3 sigma of C / G over seeded runs of 2^20 measurement cycles, in volts.

    Each run's windows are simulated as segments, each after a start-up of
    its own, side by side. The fine loop forgets its state within a few
    windows, so the segments' counts add up as one run's would. Every
    start-up also gives one sample of the offset. A step is read as the
    difference of two readings, so the runs are also taken in pairs, the
    first half against the second, for the step's spread.
    """
    if seeds < 4 or seeds % 2:
        raise MeasurementError("the spreads need an even number of seeds, four at least")
    total = window_count(parameters.window_cycles)
    windows = total // segments
    if windows * segments != total:
        raise MeasurementError(f"{segments} segments do not divide {total} windows")
    result = simulate(parameters, seeds * segments, windows, seed)
    counts = result.counts.reshape(seeds, segments).sum(axis=1)
    gains = result.gain.reshape(seeds, segments).sum(axis=1)
    gain = float(np.mean(gains))
    estimates = counts / gain
    cycles = total * parameters.window_cycles
    stationary, residual, correlation = stationary_spread(result.window_offsets, total, cycles, gain)
    return {
        "resolution": 3 * float(np.std(estimates, ddof=1)),
        "step_resolution": 3 * float(np.std(estimates[:seeds // 2] - estimates[seeds // 2:], ddof=1)),
        "stationary_resolution": 3 * stationary,
        "residual_resolution": 3 * residual,
        "count_resolution": 3 * math.sqrt(cycles) / gain,
        "window_correlation": correlation,
        "gain": gain,
        "count_mean": float(np.mean(counts)),
        "count_sigma": float(np.std(counts, ddof=1)),
        "offset_mean": float(np.mean(result.start_offset)),
        "offset_sigma": float(np.std(result.start_offset, ddof=1)),
        "offset_3sigma": abs(float(np.mean(result.start_offset))) + 3 * float(np.std(result.start_offset, ddof=1)),
        "window_offset_mean": float(np.mean(result.window_offsets)),
        "window_offset_sigma": float(np.std(result.window_offsets)),
        "settle_mean": float(np.mean(result.settle)),
        "settle_max": int(np.max(result.settle)),
        "runs": seeds,
        "start_ups": seeds * segments,
        "cycles": cycles,
    }


# ==============================================================================
# Setting of the thesis (Section 7.1)
# ==============================================================================
THESIS_INPUT_SPAN = 1e-3   # the gain is the slope of a line through counts at inputs of -1 to +1 mV
THESIS_INPUT_POINTS = 21
THESIS_GAIN_CYCLES = 1e6    # gain per 1M measurement cycles, offset per run


def thesis(pump_up, pump_down, offset, noise, measure, calibrate, initial, cycles, seed,
           span=THESIS_INPUT_SPAN, points=THESIS_INPUT_POINTS):
    """One run of the thesis's sampled-data model.

    One calibration voltage is added at the comparator input. During
    calibration the input is zero, and a one lowers the calibration voltage
    by the pump-up step and a zero raises it by the pump-down step, on the
    next cycle. Calibration runs for the initial cycles and then alternates
    with measurement. There is no drift and no supply noise.

    The thesis reads its gain off a line through the count against the input
    voltage (its Fig. 16), not as the slope at zero, so the run is repeated
    at inputs spread evenly over +/-span with the same draws. Calibration
    never sees the input, so every input shares one calibration history.
    Returns the fitted gain and the slope at zero in counts per volt over
    the run's measured cycles, the count at zero input, the measured cycles
    and the rms spread of the calibration voltage within a calibration window.
    """
    generator = np.random.default_rng(seed)
    inputs = np.linspace(-span, span, points) if points > 1 else np.zeros(1)
    calibration = 0.0
    counts = np.zeros(len(inputs), dtype=np.int64)
    slope = 0.0
    measured = 0
    spreads = []
    schedule = [("calibrate", min(initial, cycles))]
    cycle = schedule[0][1]
    while cycle < cycles:
        for mode, length in (("measure", measure), ("calibrate", calibrate)):
            length = min(length, cycles - cycle)
            if length > 0:
                schedule.append((mode, length))
                cycle += length

    for index, (mode, length) in enumerate(schedule):
        uniform = generator.random(length)
        if mode == "measure":
            x = offset + calibration
            ones = uniform[:, None] < ndtr((inputs[None, :] + x) / noise)
            counts += 2 * np.sum(ones, axis=0) - length
            slope += length * float(local_gain(np.array(x), noise))
            measured += length
            continue
        levels = np.empty(length)
        for k in range(length):
            levels[k] = calibration
            one = uniform[k] < 0.5 * math.erfc(-(offset + calibration) / (noise * math.sqrt(2)))
            calibration += -pump_up if one else pump_down
        if index > 0:
            spreads.append(float(np.var(levels)))
    spread = math.sqrt(float(np.mean(spreads))) if spreads else math.nan
    gain = float(np.polyfit(inputs, counts, 1)[0]) if len(inputs) > 1 else math.nan
    zero = int(counts[np.argmin(np.abs(inputs))])
    return {"gain": gain, "slope": slope, "count": zero, "measured": measured, "calibration_sigma": spread}


def thesis_figures(result):
    """Gain per uV per 1M measurement cycles, as Table I gives it, with the slope at zero."""
    scale = 1e-6 * THESIS_GAIN_CYCLES / result["measured"]
    return {"gain_counts_per_uv": result["gain"] * scale, "slope_counts_per_uv": result["slope"] * scale,
            "output_offset_counts": result["count"], "calibration_sigma_uv": result["calibration_sigma"] * 1e6}


# ==============================================================================
# Command line
# ==============================================================================
def _number(kind, least=None, strict=False):
    """Argument parser for a finite number, optionally bounded below."""
    words = {(True, int): "a positive whole number", (False, int): "a non-negative whole number",
             (True, float): "a positive number", (False, float): "a non-negative number"}
    wanted = words[(strict, kind)] if least is not None else "a finite number"

    def number(text):
        try:
            value = kind(text)
        except ValueError:
            raise argparse.ArgumentTypeError(f"{text!r} is not {wanted}") from None
        below = least is not None and (value <= least if strict else value < least)
        if not math.isfinite(value) or below:
            raise argparse.ArgumentTypeError(f"{text!r} is not {wanted}")
        return value
    return number


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m maziq.model", description="Sensor model in the setting of the thesis (Section 7.1)")
    parser.add_argument("--pump-up", type=_number(float, 0), required=True, help="pump-up step, V")
    parser.add_argument("--pump-down", type=_number(float, 0), required=True, help="pump-down step, V")
    parser.add_argument("--offset", type=_number(float), required=True, help="comparator offset, V")
    parser.add_argument("--noise", type=_number(float, 0, strict=True), required=True, help="comparator noise, V rms")
    parser.add_argument("--measure", type=_number(int, 0, strict=True), required=True, help="cycles of a measurement window")
    parser.add_argument("--calibrate", type=_number(int, 0, strict=True), required=True, help="cycles of a calibration window")
    parser.add_argument("--initial", type=_number(int, 0), required=True, help="cycles of initial calibration")
    parser.add_argument("--cycles", type=_number(int, 0, strict=True), required=True, help="cycles in all")
    parser.add_argument("--seed", type=_number(int, 0), required=True)
    arguments = parser.parse_args(argv)
    if arguments.cycles <= arguments.initial:
        parser.error("--cycles must exceed --initial, or nothing is measured")

    result = thesis(arguments.pump_up, arguments.pump_down, arguments.offset, arguments.noise, arguments.measure,
                    arguments.calibrate, arguments.initial, arguments.cycles, arguments.seed)
    figures = thesis_figures(result)
    print(f"gain_counts_per_uv = {figures['gain_counts_per_uv']:.1f}")
    print(f"slope_counts_per_uv = {figures['slope_counts_per_uv']:.1f}")
    print(f"output_offset_counts = {figures['output_offset_counts']:d}")
    print(f"calibration_sigma_uv = {figures['calibration_sigma_uv']:.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
