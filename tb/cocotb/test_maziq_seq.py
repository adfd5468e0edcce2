# ------------------------------------------------------------------------------
# test_maziq_seq.py : sequencer RTL against its cycle model
# ------------------------------------------------------------------------------
import json
import os

import numpy as np

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

from maziq.sequencer import CALIBRATE, COARSE, COUNT_BITS, COUNT_MAX, COUNT_MIN, MEASURE, MODE_NAMES, PRESET, Sequencer

PERIOD_NS   = 25
SETTLE_NS   = 2
WINDOW      = 200
SHIFTS      = COUNT_BITS
SYNC_EDGES  = 2
SHOWN       = 12
OUTPUTS     = ["done", "scan_out", "cal", "gear", "up", "dn", "comp_en", "pre"]


# ==============================================================================
# Bit vectors
# ==============================================================================
def read_bits(handle, width):
    """LSB-first bits of a vector and a mask of the known ones."""
    text = str(handle.value).encode()
    chars = np.frombuffer(text, dtype=np.uint8)[::-1][:width]
    return chars == ord("1"), (chars == ord("0")) | (chars == ord("1"))


def read_fields(handle, lanes, bits, signed):
    values, known = read_bits(handle, lanes * bits)
    values = values.reshape(lanes, bits).astype(np.int64)
    known = known.reshape(lanes, bits).all(axis=1)
    number = values @ (1 << np.arange(bits, dtype=np.int64))
    if signed:
        number = np.where(number >= 1 << (bits - 1), number - (1 << bits), number)
    return number, known


def to_int(bits):
    return int.from_bytes(np.packbits(np.asarray(bits, dtype=bool), bitorder="little").tobytes(), "little")


def scan_value(bits):
    """Signed count from bits read MSB first."""
    value = int("".join("1" if bit else "0" for bit in bits), 2)
    return value - (1 << len(bits)) if value >= 1 << (len(bits) - 1) else value


def windows_added(cal):
    """Windows whose adding edge, the one after CAL rises, lies within the trace."""
    rises = np.diff(np.asarray(cal).astype(int), axis=0) == 1
    return rises[:-1].sum(axis=0)


def stretches(flags):
    """Start and length of every run of true values."""
    padded = np.concatenate([[False], flags, [False]]).astype(np.int8)
    edges = np.diff(padded)
    starts = np.flatnonzero(edges == 1)
    ends = np.flatnonzero(edges == -1)
    return starts, ends - starts


# ==============================================================================
# Testbench
# ==============================================================================
class Bench:
    """Drives every lane of seq_lanes and checks it against one model run.

    Inputs change SETTLE_NS after a falling edge, so the RTL and the model
    sample the same values at the next one, and SCAN_OUT is read on the rising
    edge between them as a tester would. SCAN_EN shifts the count only from
    the third edge after it is applied, once it has passed the synchroniser.
    """

    def __init__(self, dut, name):
        self.dut = dut
        self.name = name
        self.lanes = len(dut.dec)
        self.model = Sequencer(self.lanes)
        self.failures = 0
        self.shown = 0
        self.step_index = 0
        zeros = np.zeros(self.lanes, dtype=bool)
        self.dec, self.test_en, self.scan_en, self.scan_in = zeros.copy(), zeros.copy(), zeros.copy(), zeros.copy()
        self.rise_scan_out = zeros.copy()
        self.history = {name: [] for name in OUTPUTS + ["count", "rise_scan_out"]}
        self.previous_count = None
        self.previous_cal = None
        self.earlier_cal = None
        self.scan_applied = [zeros.copy() for _ in range(SYNC_EDGES + 1)]
        Clock(dut.clk, PERIOD_NS, unit="ns").start()

    # ==========================================================================
    # Reporting
    # ==========================================================================
    def fail(self, lanes, text):
        lanes = np.flatnonzero(lanes)
        self.failures += len(lanes)
        if len(lanes) and self.shown < SHOWN:
            self.shown += 1
            self.dut._log.error("%s, edge %d, lanes %s: %s", self.name, self.step_index, lanes[:8].tolist(), text)

    def check(self, ok, text):
        self.fail(~np.broadcast_to(np.asarray(ok, dtype=bool), (self.lanes,)), text)

    def finish(self):
        tally = os.environ.get("SEQ_TALLY")
        if tally:
            with open(tally, "a") as file:
                file.write(json.dumps({"test": self.name, "failures": self.failures, "edges": self.step_index}) + "\n")
        self.dut._log.info("%s: %d edges, %d failures", self.name, self.step_index, self.failures)
        assert self.failures == 0, f"{self.failures} failures"

    # ==========================================================================
    # Stepping
    # ==========================================================================
    def apply(self):
        self.dut.dec.value = to_int(self.dec)
        self.dut.test_en.value = to_int(self.test_en)
        self.dut.scan_en.value = to_int(self.scan_en)
        self.dut.scan_in.value = to_int(self.scan_in)

    async def reset(self):
        self.apply()
        self.dut.rst_n.value = 0
        for _ in range(3):
            await FallingEdge(self.dut.clk)
        await Timer(SETTLE_NS, unit="ns")
        self.dut.rst_n.value = 1
        self.model.reset()
        self.scan_applied = [np.zeros(self.lanes, dtype=bool) for _ in range(SYNC_EDGES + 1)]
        await ReadOnly()
        self.compare()
        await Timer(SETTLE_NS, unit="ns")

    async def step(self):
        self.apply()
        self.scan_applied = self.scan_applied[1:] + [self.scan_en.copy()]
        await RisingEdge(self.dut.clk)
        self.rise_scan_out, known = read_bits(self.dut.scan_out, self.lanes)
        self.check(known, "SCAN_OUT unknown at the rising edge")
        await FallingEdge(self.dut.clk)
        self.model.fall(self.dec.copy(), self.test_en.copy(), self.scan_en.copy(), self.scan_in.copy())
        self.step_index += 1
        await ReadOnly()
        self.compare()
        await Timer(SETTLE_NS, unit="ns")

    async def run(self, edges, stimulus):
        for _ in range(edges):
            stimulus(self)
            await self.step()

    # ==========================================================================
    # Comparison with the model
    # ==========================================================================
    def compare(self):
        outputs = {}
        for name in OUTPUTS:
            value, known = read_bits(getattr(self.dut, name), self.lanes)
            expected = np.asarray(getattr(self.model, name), dtype=bool)
            wrong = ~known | (value != expected)
            self.fail(wrong, f"{name} {value[wrong][:4].astype(int).tolist()}, model {expected[wrong][:4].astype(int).tolist()}")
            outputs[name] = value

        count, known = read_fields(self.dut.count, self.lanes, COUNT_BITS, signed=True)
        wrong = ~known | (count != self.model.count)
        self.fail(wrong, f"count {count[wrong][:4].tolist()}, model {self.model.count[wrong][:4].tolist()}")

        mode, known = read_fields(self.dut.mode, self.lanes, 3, signed=False)
        wrong = ~known | (mode != self.model.mode)
        self.fail(wrong, f"mode {mode[wrong][:4].tolist()}, model {[MODE_NAMES[m] for m in self.model.mode[wrong][:4]]}")

        # The count moves only while shifting or on the edge after a window
        # ends, and a window adds an even number within +/-200.
        if self.earlier_cal is not None:
            moved = count != self.previous_count
            shifting = self.scan_applied[0]
            adding = outputs["cal"] & self.previous_cal & ~self.earlier_cal
            self.check(~moved | shifting | adding, "count moved outside a scan or an adding edge")
            step = count - self.previous_count
            joined = moved & ~shifting & adding
            saturated = (count == COUNT_MAX) | (count == COUNT_MIN)
            self.check(~joined | saturated | ((np.abs(step) <= WINDOW) & (step % 2 == 0)),
                       f"window added {step[joined][:4].tolist()}")

        self.previous_count = count
        self.earlier_cal = self.previous_cal
        self.previous_cal = outputs["cal"]
        for name in OUTPUTS:
            self.history[name].append(outputs[name])
        self.history["count"].append(count)
        self.history["rise_scan_out"].append(self.rise_scan_out.copy())

    def trace(self, name):
        return np.array(self.history[name])

    # ==========================================================================
    # Model state seen by the stimulus
    # ==========================================================================
    def calibrating(self):
        return self.model.mode != MEASURE


def planned_start(calibration, window_number, limit=5000):
    """Edges before measurement window window_number (from 0) starts, from a model run."""
    model = Sequencer(1)
    seen = 0
    previous = model.mode[0]
    for edge in range(limit):
        if model.mode[0] == MEASURE and previous != MEASURE:
            if seen == window_number:
                return edge
            seen += 1
        previous = model.mode[0]
        dec = True if model.mode[0] == MEASURE else calibration(edge)
        model.fall(dec, True)
    raise AssertionError("window not reached")


# ==============================================================================
# Start-up, first fine window, decimation, windows and sign
# ==============================================================================
@cocotb.test()
async def start_up_and_windows(dut):
    bench = Bench(dut, "start_up_and_windows")
    lanes = bench.lanes
    rng = np.random.default_rng(11)
    enable_at = np.arange(lanes) % 16
    alternating = np.arange(lanes) < lanes // 4
    bias = np.array([0.0, 0.25, 0.5, 0.75, 1.0])[np.arange(lanes) % 5]

    def stimulus(bench):
        edge = bench.step_index
        calibration = np.where(alternating, edge % 2 == 1, rng.random(lanes) < 0.5)
        measurement = rng.random(lanes) < bias
        bench.dec = np.where(bench.calibrating(), calibration, measurement)
        bench.test_en = edge >= enable_at

    await bench.reset()
    await bench.run(1800, stimulus)

    # preset, lock, first fine window and measurement windows from the RTL's own pins
    pre, gear, cal, done, comp_en = (bench.trace(name) for name in ["pre", "gear", "cal", "done", "comp_en"])
    coarse = gear & comp_en
    first_fine = ~gear & cal & ~done
    for lane in range(lanes):
        _, length = stretches(pre[:, lane])
        bench.check(len(length) >= 1 and length[0] == 32, f"lane {lane} preset lasts {length[:1].tolist()}")
        _, length = stretches(coarse[:, lane])
        if alternating[lane]:
            bench.check(len(length) >= 1 and length[0] == 5, f"lane {lane} coarse gear lasts {length[:1].tolist()}")
        _, length = stretches(first_fine[:, lane])
        bench.check(len(length) >= 1 and length[0] == 128, f"lane {lane} first fine window lasts {length[:1].tolist()}")
        starts, length = stretches(~cal[:, lane])
        whole = length[starts + length < len(cal)]
        bench.check(len(whole) >= 3 and np.all(whole == WINDOW), f"lane {lane} windows last {whole.tolist()}")

    # the count follows the sign of the decisions
    windows = windows_added(cal)
    count = bench.trace("count")[-1]
    bench.check(np.where(bias == 1.0, count == WINDOW * windows, True), "all-ones windows")
    bench.check(np.where(bias == 0.0, count == -WINDOW * windows, True), "all-zeros windows")
    bench.check(np.where(bias > 0.5, count > 0, True), "count not positive")
    bench.check(np.where(bias < 0.5, count < 0, True), "count not negative")
    bench.finish()


# ==============================================================================
# Lock detection and the coarse limit
# ==============================================================================
@cocotb.test()
async def coarse_limit_and_retry(dut):
    bench = Bench(dut, "coarse_limit_and_retry")
    lanes = bench.lanes
    rng = np.random.default_rng(12)
    group = np.arange(lanes) % 8
    retried = np.zeros(lanes, dtype=bool)
    previous_mode = bench.model.mode.copy()

    # Reversals every 6 decisions never put 4 in a span of 16, every 5 do.
    def coarse_pattern(cycle):
        return np.select(
            [group == 0, group == 1, group == 2, group == 3, group == 4, group == 5, group == 6],
            [np.zeros(lanes, dtype=bool), np.ones(lanes, dtype=bool), (cycle // 6) % 2 == 1, (cycle // 5) % 2 == 1,
             np.minimum(cycle, 3) % 2 == 1, (cycle // 4) % 2 == 1, rng.random(lanes) < 0.5],
            rng.random(lanes) < 0.9)

    def stimulus(bench):
        nonlocal previous_mode
        mode = bench.model.mode
        retried[(previous_mode == COARSE) & (mode == PRESET)] = True
        previous_mode = mode.copy()
        cycle = bench.model.cycle
        calibration = np.where(retried, bench.step_index % 2 == 1, coarse_pattern(cycle))
        bench.dec = np.where(bench.calibrating(), calibration, rng.random(lanes) < 0.5)
        bench.test_en[:] = True

    await bench.reset()
    await bench.run(1400, stimulus)

    pre, gear, comp_en, done = (bench.trace(name) for name in ["pre", "gear", "comp_en", "done"])
    coarse = gear & comp_en
    for lane in range(lanes):
        _, presets = stretches(pre[:, lane])
        _, length = stretches(coarse[:, lane])
        if group[lane] in (0, 1, 2, 4):
            bench.check(len(length) >= 2 and length[0] == 1024 and len(presets) >= 2 and np.all(presets[:2] == 32),
                        f"lane {lane} coarse gear {length[:2].tolist()}, presets {presets[:2].tolist()}")
        if group[lane] == 3:
            bench.check(len(length) >= 1 and length[0] == 21, f"lane {lane} locks after {length[:1].tolist()}")
        if group[lane] in (3, 5):
            bench.check(len(presets) == 1, f"lane {lane} retried")
    bench.check(done[-1], "no lock after the retry")
    bench.finish()


# ==============================================================================
# Saturation at both ends, count loaded through the scan chain
# ==============================================================================
@cocotb.test()
async def saturation(dut):
    bench = Bench(dut, "saturation")
    lanes = bench.lanes
    rng = np.random.default_rng(13)
    cases = [(COUNT_MAX - 50, 1.0), (COUNT_MAX - 200, 1.0), (COUNT_MAX - 199, 1.0), (COUNT_MAX, 1.0), (COUNT_MAX, 0.0),
             (COUNT_MIN + 50, 0.0), (COUNT_MIN + 200, 0.0), (COUNT_MIN + 199, 0.0), (COUNT_MIN, 0.0), (COUNT_MIN, 1.0),
             (COUNT_MIN - 1, 0.0), (COUNT_MIN - 1, 1.0), (0, 1.0), (-1, 0.0)]
    load = np.array([case[0] for case in cases] + list(rng.integers(COUNT_MAX - 700, COUNT_MAX + 1, (lanes - len(cases)) // 2))
                    + list(rng.integers(COUNT_MIN - 1, COUNT_MIN + 700, lanes - len(cases) - (lanes - len(cases)) // 2)))
    bias = np.array([case[1] for case in cases] + list(rng.uniform(0.3, 1.0, (lanes - len(cases)) // 2))
                    + list(rng.uniform(0.0, 0.7, lanes - len(cases) - (lanes - len(cases)) // 2)))
    shift = np.full(lanes, -1)
    windows_done = np.zeros(lanes, dtype=int)
    previous_mode = bench.model.mode.copy()

    # The load starts 10 cycles into the first calibration window after a
    # measurement, so it ends well before the next window is armed. SCAN_IN
    # is sampled on the shift edges, which trail SCAN_EN by the synchroniser.
    def stimulus(bench):
        nonlocal previous_mode
        mode, cycle = bench.model.mode, bench.model.cycle
        windows_done[(previous_mode == MEASURE) & (mode == CALIBRATE)] += 1
        previous_mode = mode.copy()
        start = (windows_done == 1) & (mode == CALIBRATE) & (cycle == 10) & (shift < 0)
        shift[start] = 0
        bench.scan_en = (shift >= 0) & (shift < SHIFTS)
        loading = (shift >= SYNC_EDGES) & (shift < SHIFTS + SYNC_EDGES)
        position = np.clip(SHIFTS - 1 + SYNC_EDGES - shift, 0, SHIFTS - 1)
        bench.scan_in = loading & (((load & ((1 << SHIFTS) - 1)) >> position) & 1 == 1)
        shift[shift >= 0] += 1
        bench.dec = np.where(bench.calibrating(), bench.step_index % 2 == 1, rng.random(lanes) < bias)
        bench.test_en[:] = True

    await bench.reset()
    await bench.run(1750, stimulus)

    # Row end holds the state after a window's last edge, and the window joins
    # the count on the next one.
    count, cal = bench.trace("count"), bench.trace("cal")
    for lane, (value, probability) in enumerate(cases):
        ends = np.flatnonzero(np.diff(cal[:, lane].astype(int)) == 1) + 1
        after_load = ends[1:][ends[1:] + 1 < len(count)]
        expected = value
        for end in after_load:
            bench.check(count[end, lane] == expected, f"lane {lane} from {value}: count {count[end, lane]} at the last edge")
            expected = int(np.clip(expected + (WINDOW if probability == 1.0 else -WINDOW), COUNT_MIN, COUNT_MAX))
            bench.check(count[end + 1, lane] == expected,
                        f"lane {lane} from {value}: count {count[end + 1, lane]}, expected {expected}")
        bench.check(len(after_load) >= 3, f"lane {lane} saw {len(after_load)} windows after the load")
    final = count[-1]
    bench.check((final >= COUNT_MIN) & (final <= COUNT_MAX), "count outside its range")
    bench.finish()


# ==============================================================================
# Scan reads in every mode
# ==============================================================================
@cocotb.test()
async def scan_reads(dut):
    bench = Bench(dut, "scan_reads")
    lanes = bench.lanes
    rng = np.random.default_rng(14)
    start = 40 + 12 * np.arange(lanes)
    kind = np.arange(lanes) % 4
    loopback = kind != 3
    disabled = kind == 2
    bias = rng.uniform(0.2, 0.8, lanes)

    # Kind 2 drops TEST_EN ten cycles ahead of the read, as in mission mode.
    # Kind 3 shifts zeros in, which must clear the count.
    def stimulus(bench):
        edge = bench.step_index
        bench.scan_en = (edge >= start) & (edge < start + SHIFTS)
        bench.scan_in = np.where(loopback, bench.model.scan_out, False)
        bench.test_en = ~(disabled & (edge >= start - 10) & (edge < start + SHIFTS + 10))
        bench.dec = np.where(bench.calibrating(), rng.random(lanes) < 0.5, rng.random(lanes) < bias)

    await bench.reset()
    await bench.run(int(start[-1]) + SHIFTS + 20, stimulus)

    # History row r holds the state after edge r. SCAN_EN is applied ahead of
    # edges start + 1 to start + 24, so the shifts fall on edges start + 3 to
    # start + 26 and SCAN_OUT is read on the rising edges ahead of them.
    count, rise = bench.trace("count"), bench.trace("rise_scan_out")
    for lane in range(lanes):
        first = start[lane] + SYNC_EDGES
        before = int(count[first, lane])
        value = scan_value(rise[first + 1:first + 1 + SHIFTS, lane])
        bench.check(value == before, f"lane {lane} read {value}, count was {before}")
        after = int(count[first + SHIFTS, lane])
        bench.check(after == (before if loopback[lane] else 0), f"lane {lane} count {after} after the read of {before}")
    bench.check(np.any(count[start + SYNC_EDGES, np.arange(lanes)] != 0), "every read was of a zero count")
    bench.finish()


# ==============================================================================
# TEST_EN falling at every cycle of a window
# ==============================================================================
def alternate(edge):
    return edge % 2 == 1


@cocotb.test()
async def test_en_stepped(dut):
    bench = Bench(dut, "test_en_stepped")
    lanes = bench.lanes
    hold = 64
    window_start = planned_start(alternate, 1)
    offset = np.arange(lanes) - 1
    stepped = offset <= WINDOW
    drop = window_start + offset

    def stimulus(bench):
        edge = bench.step_index
        bench.test_en = ~(stepped & (edge >= drop) & (edge < drop + hold))
        bench.dec = np.where(bench.calibrating(), alternate(edge), True)

    await bench.reset()
    await bench.run(window_start + WINDOW + hold + 3 * WINDOW + 150, stimulus)

    # TEST_EN low ahead of edge drop + 1 stops the logic from edge drop + 3.
    # Window 1 ends on edge window_start + 200 and joins on the next, so it
    # counts when TEST_EN falls after its 199th decision or later.
    count, cal = bench.trace("count"), bench.trace("cal")
    for lane in np.flatnonzero(stepped):
        start, stop = drop[lane] + SYNC_EDGES, drop[lane] + hold + SYNC_EDGES
        held = count[start:stop + 1, lane]
        bench.check(np.all(held == held[0]), f"lane {lane} count moved while disabled: {np.unique(held).tolist()}")
        whole = offset[lane] >= WINDOW - 1
        expected = 2 * WINDOW if whole else WINDOW
        bench.check(held[0] == expected, f"lane {lane} dropped at {offset[lane]}: count {held[0]}, expected {expected}")
        later = windows_added(cal[stop:, lane])
        bench.check(later >= 1, f"lane {lane} saw no window after TEST_EN rose again")
        bench.check(count[-1, lane] == expected + WINDOW * later,
                    f"lane {lane} count {count[-1, lane]} after {later} windows from {expected}")
    steady = ~stepped
    bench.check(np.where(steady, count[-1] == WINDOW * windows_added(cal), True), "steady lanes lost a window")
    bench.finish()


# ==============================================================================
# SCAN_EN rising at every cycle of a window
# ==============================================================================
@cocotb.test()
async def scan_en_stepped(dut):
    bench = Bench(dut, "scan_en_stepped")
    lanes = bench.lanes
    window_start = planned_start(alternate, 1)
    offset = np.arange(lanes) - SHIFTS - SYNC_EDGES - 2
    stepped = offset <= WINDOW
    first = window_start + offset

    # The shifts fall on edges first + 3 to first + 26. Window 1 is dropped
    # when one of them falls on any edge from the one that arms it
    # (window_start) to the one that would add it (window_start + 201).
    discarded = stepped & (offset >= -SHIFTS - SYNC_EDGES) & (offset <= WINDOW - SYNC_EDGES)

    def stimulus(bench):
        edge = bench.step_index
        bench.scan_en = stepped & (edge >= first) & (edge < first + SHIFTS)
        bench.scan_in = bench.model.scan_out
        bench.dec = np.where(bench.calibrating(), alternate(edge), True)
        bench.test_en[:] = True

    await bench.reset()
    await bench.run(window_start + 3 * WINDOW + 2 * WINDOW + 20, stimulus)

    count, rise, cal = bench.trace("count"), bench.trace("rise_scan_out"), bench.trace("cal")
    settled = window_start + WINDOW + SHIFTS + 2 * SYNC_EDGES
    for lane in np.flatnonzero(stepped):
        begin = first[lane] + SYNC_EDGES
        value = scan_value(rise[begin + 1:begin + 1 + SHIFTS, lane])
        bench.check(value == count[begin, lane], f"lane {lane} read {value}, count was {count[begin, lane]}")
    after_window = count[settled]
    bench.check(after_window == np.where(discarded, WINDOW, 2 * WINDOW), "window 1 judged wrongly")
    later = windows_added(cal[settled:])
    bench.check(later >= 1, "no window after the read")
    bench.check(count[-1] == after_window + WINDOW * later, "a window after the read was lost")
    bench.finish()


# ==============================================================================
# Random stimulus
# ==============================================================================
@cocotb.test()
async def random_traffic(dut):
    bench = Bench(dut, "random_traffic")
    lanes = bench.lanes
    rng = np.random.default_rng(15)
    bias = rng.uniform(0.0, 1.0, lanes)
    enabled = np.zeros(lanes, dtype=bool)
    scan_left = np.zeros(lanes, dtype=int)
    scan_random = np.zeros(lanes, dtype=bool)

    def stimulus(bench):
        toggle = rng.random(lanes) < (1 / 600 + 0.05 * ~enabled)
        enabled[toggle] = ~enabled[toggle]
        begin = (scan_left == 0) & (rng.random(lanes) < 1 / 400)
        scan_left[begin] = rng.integers(1, 48, begin.sum())
        scan_random[begin] = rng.random(begin.sum()) < 0.3
        bench.scan_en = scan_left > 0
        bench.scan_in = np.where(scan_random, rng.random(lanes) < 0.5, bench.model.scan_out)
        scan_left[scan_left > 0] -= 1
        bench.test_en = enabled.copy()
        bench.dec = np.where(bench.calibrating(), rng.random(lanes) < 0.5, rng.random(lanes) < bias)

    await bench.reset()
    await bench.run(3000, stimulus)
    bench.finish()
