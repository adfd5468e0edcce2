# ------------------------------------------------------------------------------
# sequencer.py : cycle model of maziq_seq, vectorised over runs
# ------------------------------------------------------------------------------
import numpy as np

# ==============================================================================
# Modes, numbered as in rtl/maziq_seq.sv
# ==============================================================================
OFF, PRESET, COARSE, FIRST_FINE, MEASURE, CALIBRATE = range(6)
MODE_NAMES = ["OFF", "PRESET", "COARSE", "FIRST_FINE", "MEASURE", "CALIBRATE"]

COUNT_BITS = 24
COUNT_MAX = (1 << (COUNT_BITS - 1)) - 1
COUNT_MIN = -COUNT_MAX


class Sequencer:
    """maziq_seq register by register, one falling edge per call of fall().

    Every register is an array over independent runs, so one object steps
    many seeds of the behavioural model at once. A single run is runs=1.
    The register names and the order of the updates follow the RTL: all of
    them take the values computed from the registers before the edge.

    TEST_EN and SCAN_EN reach the logic through two-flop synchronisers, so
    a level given to fall() acts from the third call on. A measurement
    window joins the count one edge after its last decision, on the first
    edge of the calibration window that follows it.

    The fine gear's net count is carried over each measurement window, as
    in the RTL. carry_net=False clears it there instead, which the model
    sweeps use to show what the carry is worth.
    """

    def __init__(self, runs=1, preset_cycles=32, lock_span=16, lock_reversals=4, coarse_limit=1024,
                 first_fine_cycles=128, first_fine_fast=64, first_fine_decimation=2, window_cycles=200, decimation=8,
                 carry_net=True):
        self.runs = runs
        self.preset_cycles = preset_cycles
        self.lock_span = lock_span
        self.lock_reversals = lock_reversals
        self.coarse_limit = coarse_limit
        self.first_fine_cycles = first_fine_cycles
        self.first_fine_fast = first_fine_fast
        self.window_cycles = window_cycles
        self.decimation = decimation
        self.first_fine_decimation = first_fine_decimation
        self.carry_net = carry_net
        self.reset()

    # ==========================================================================
    # Reset (RST_N low)
    # ==========================================================================
    def reset(self):
        shape = (self.runs,)
        self.mode = np.full(shape, OFF, dtype=np.int64)
        self.cycle = np.zeros(shape, dtype=np.int64)
        self.test_sync = np.zeros((self.runs, 2), dtype=bool)
        self.scan_sync = np.zeros((self.runs, 2), dtype=bool)
        self.previous_dec = np.zeros(shape, dtype=bool)
        self.have_previous = np.zeros(shape, dtype=bool)
        self.reversals = np.zeros(shape, dtype=np.int64)
        self.net = np.zeros(shape, dtype=np.int64)
        self.window = np.zeros(shape, dtype=np.int64)
        self.window_valid = np.zeros(shape, dtype=bool)
        self.count = np.zeros(shape, dtype=np.int64)
        self.done = np.zeros(shape, dtype=bool)
        self.up = np.zeros(shape, dtype=bool)
        self.dn = np.zeros(shape, dtype=bool)

    # ==========================================================================
    # Outputs
    # ==========================================================================
    @property
    def test_on(self):
        return self.test_sync[:, 1].copy()

    @property
    def scan_on(self):
        return self.scan_sync[:, 1].copy()

    @property
    def cal(self):
        return self.mode != MEASURE

    @property
    def gear(self):
        return (self.mode == PRESET) | (self.mode == COARSE) | (self.mode == OFF)

    @property
    def comp_en(self):
        return np.isin(self.mode, (COARSE, FIRST_FINE, MEASURE, CALIBRATE))

    @property
    def pre(self):
        return self.mode == PRESET

    @property
    def scan_out(self):
        return self.count < 0

    def outputs(self):
        return {"done": self.done.copy(), "scan_out": self.scan_out, "cal": self.cal, "gear": self.gear,
                "up": self.up.copy(), "dn": self.dn.copy(), "comp_en": self.comp_en, "pre": self.pre}

    # ==========================================================================
    # One falling edge
    # ==========================================================================
    def fall(self, dec, test_en=True, scan_en=False, scan_in=False):
        shape = (self.runs,)
        dec = np.broadcast_to(np.asarray(dec, dtype=bool), shape)
        test_en = np.broadcast_to(np.asarray(test_en, dtype=bool), shape)
        scan_en = np.broadcast_to(np.asarray(scan_en, dtype=bool), shape)
        scan_in = np.broadcast_to(np.asarray(scan_in, dtype=bool), shape)

        mode, cycle, net, count = self.mode, self.cycle, self.net, self.count
        test_on = self.test_sync[:, 1]
        scan_on = self.scan_sync[:, 1]

        # lock detection
        reversal = self.have_previous & (dec != self.previous_dec)
        span_mask = (1 << self.lock_span) - 1
        reversals_next = ((self.reversals << 1) | reversal) & span_mask
        locked = _ones(reversals_next) >= self.lock_reversals

        # fine decimation
        fine_fast = (mode == FIRST_FINE) & (cycle < self.first_fine_fast)
        net_next = np.where(fine_fast, 0, np.where(dec, net + 1, net - 1))
        decimation = np.where(mode == FIRST_FINE, self.first_fine_decimation, self.decimation)
        fine_dn = np.where(fine_fast, dec, net_next >= decimation)
        fine_up = np.where(fine_fast, ~dec, net_next <= -decimation)

        # window sum with saturation, from the registered window
        window_next = np.where(dec, self.window + 1, self.window - 1)
        count_saturated = np.clip(count + self.window, COUNT_MIN, COUNT_MAX)

        # next values, defaulting to the present ones
        new = {name: getattr(self, name).copy() for name in
               ["mode", "cycle", "previous_dec", "have_previous", "reversals", "net", "window", "window_valid", "count", "done"]}
        up = np.zeros(shape, dtype=bool)
        dn = np.zeros(shape, dtype=bool)

        # scan shifts the count, MSB out first
        shifted = _wrap(count << 1) | scan_in
        new["count"] = np.where(scan_on, shifted, new["count"])
        new["window_valid"] &= ~scan_on

        # disabled
        off = ~test_on
        for name, value in [("mode", OFF), ("cycle", 0), ("done", False), ("have_previous", False), ("reversals", 0),
                            ("net", 0), ("window", 0), ("window_valid", False)]:
            new[name] = np.where(off, value, new[name])

        on = test_on
        last = lambda limit: cycle == limit - 1

        # OFF
        sel = on & (mode == OFF)
        new["mode"] = np.where(sel, PRESET, new["mode"])
        new["cycle"] = np.where(sel, 0, new["cycle"])

        # PRESET
        sel = on & (mode == PRESET)
        new["mode"] = np.where(sel & last(self.preset_cycles), COARSE, new["mode"])
        new["cycle"] = np.where(sel, np.where(last(self.preset_cycles), 0, cycle + 1), new["cycle"])

        # COARSE, one request per decision
        sel = on & (mode == COARSE)
        new["previous_dec"] = np.where(sel, dec, new["previous_dec"])
        new["have_previous"] = np.where(sel, True, new["have_previous"])
        new["reversals"] = np.where(sel, reversals_next, new["reversals"])
        lock = sel & locked
        retry = sel & ~locked & last(self.coarse_limit)
        step = sel & ~locked & ~last(self.coarse_limit)
        new["mode"] = np.where(lock, FIRST_FINE, np.where(retry, PRESET, new["mode"]))
        new["cycle"] = np.where(lock | retry, 0, np.where(step, cycle + 1, new["cycle"]))
        new["net"] = np.where(lock, 0, new["net"])
        new["have_previous"] = np.where(retry, False, new["have_previous"])
        new["reversals"] = np.where(retry, 0, new["reversals"])
        up = np.where(lock | step, ~dec, up)
        dn = np.where(lock | step, dec, dn)

        # FIRST_FINE and CALIBRATE, fine gear, a whole window joins the count
        sel = on & ((mode == FIRST_FINE) | (mode == CALIBRATE))
        joins = sel & self.window_valid & ~scan_on
        new["count"] = np.where(joins, count_saturated, new["count"])
        new["window_valid"] = np.where(sel, False, new["window_valid"])
        up = np.where(sel, fine_up, up)
        dn = np.where(sel, fine_dn, dn)
        new["net"] = np.where(sel, np.where(fine_up | fine_dn, 0, net_next), new["net"])
        limit = np.where(mode == FIRST_FINE, self.first_fine_cycles, self.window_cycles)
        end = sel & (cycle == limit - 1)
        new["mode"] = np.where(end, MEASURE, new["mode"])
        new["cycle"] = np.where(end, 0, np.where(sel, cycle + 1, new["cycle"]))
        new["done"] = np.where(end, True, new["done"])
        new["window"] = np.where(end, 0, new["window"])
        new["window_valid"] = np.where(end, ~scan_on, new["window_valid"])

        # MEASURE, decisions summed into the window
        sel = on & (mode == MEASURE)
        new["window"] = np.where(sel, window_next, new["window"])
        end = sel & last(self.window_cycles)
        new["mode"] = np.where(end, CALIBRATE, new["mode"])
        new["cycle"] = np.where(end, 0, np.where(sel, cycle + 1, new["cycle"]))
        if not self.carry_net:
            new["net"] = np.where(end, 0, new["net"])

        for name, value in new.items():
            setattr(self, name, value)
        self.up, self.dn = up, dn
        self.test_sync = np.stack([test_en, self.test_sync[:, 0]], axis=1)
        self.scan_sync = np.stack([scan_en, self.scan_sync[:, 0]], axis=1)


# ==============================================================================
# Helpers
# ==============================================================================
def _ones(bits):
    """Number of set bits in each element."""
    total = np.zeros_like(bits)
    value = bits.copy()
    while np.any(value):
        total += value & 1
        value >>= 1
    return total


def _wrap(value):
    """Two's complement wrap to COUNT_BITS."""
    span = 1 << COUNT_BITS
    value = value % span
    return np.where(value >= span // 2, value - span, value)
