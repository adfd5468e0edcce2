# ------------------------------------------------------------------------------
# test_sequencer.py : cycle model of the sequencer on fixed decisions
# ------------------------------------------------------------------------------
import numpy as np

from maziq.sequencer import CALIBRATE, COARSE, COUNT_MAX, FIRST_FINE, MEASURE, OFF, PRESET, Sequencer

WINDOW = 200
SHIFTS = 24


def run_to(sequencer, mode, dec=False, limit=5000):
    for edge in range(limit):
        if sequencer.mode[0] == mode:
            return edge
        sequencer.fall(dec)
    raise AssertionError(f"mode {mode} not reached")


# preset and coarse gear
def test_preset_lasts_32_cycles_after_the_synchroniser():
    sequencer = Sequencer()
    assert run_to(sequencer, PRESET) == 3
    assert run_to(sequencer, COARSE) == 32
    assert sequencer.gear[0] and not sequencer.pre[0]


def test_coarse_requests_follow_the_decision():
    sequencer = Sequencer()
    run_to(sequencer, COARSE)
    sequencer.fall(False)
    assert sequencer.up[0] and not sequencer.dn[0]
    sequencer.fall(True)
    assert sequencer.dn[0] and not sequencer.up[0]


def test_lock_on_four_reversals():
    sequencer = Sequencer()
    run_to(sequencer, COARSE)
    for dec in [False, True, False, True]:
        sequencer.fall(dec)
        assert sequencer.mode[0] == COARSE
    sequencer.fall(False)
    assert sequencer.mode[0] == FIRST_FINE
    assert not sequencer.gear[0]


def test_no_lock_retries_the_preset():
    sequencer = Sequencer()
    run_to(sequencer, COARSE)
    for _ in range(1023):
        sequencer.fall(False)
    assert sequencer.mode[0] == COARSE
    sequencer.fall(False)
    assert sequencer.mode[0] == PRESET


# fine gear and windows
def locked_sequencer(runs=1):
    sequencer = Sequencer(runs)
    run_to(sequencer, COARSE)
    for dec in [False, True, False, True, False]:
        sequencer.fall(dec)
    return sequencer


def test_first_fine_window_then_decimation():
    sequencer = locked_sequencer()
    requests = 0
    for cycle in range(128):
        sequencer.fall(True)
        requests += int(sequencer.dn[0])
    # 64 cycles at one request per decision, then one per 2 net decisions
    assert requests == 64 + 32
    assert sequencer.mode[0] == MEASURE and sequencer.done[0]


def test_calibration_windows_request_once_per_8_net_decisions():
    sequencer = locked_sequencer()
    run_to(sequencer, CALIBRATE, dec=True)
    requests = []
    for _ in range(WINDOW):
        sequencer.fall(True)
        requests.append(bool(sequencer.dn[0]))
    assert sum(requests) == WINDOW // 8


def net_after_a_measurement_window(carry_net):
    sequencer = Sequencer(carry_net=carry_net)
    run_to(sequencer, COARSE)
    for dec in [False, True, False, True, False]:
        sequencer.fall(dec)
    run_to(sequencer, CALIBRATE, dec=True)

    # alternate, then end the window six net decisions up
    for cycle in range(WINDOW - 6):
        sequencer.fall(cycle % 2 == 1)
    for _ in range(6):
        sequencer.fall(True)
    assert sequencer.mode[0] == MEASURE and sequencer.net[0] == 6
    for _ in range(WINDOW):
        sequencer.fall(False)
    assert sequencer.mode[0] == CALIBRATE
    requests = []
    for _ in range(2):
        sequencer.fall(True)
        requests.append(bool(sequencer.dn[0]))
    return requests


def test_net_count_is_carried_over_the_measurement_window():
    assert net_after_a_measurement_window(carry_net=True) == [False, True]
    assert net_after_a_measurement_window(carry_net=False) == [False, False]


def measured_window(sequencer, dec=True):
    run_to(sequencer, MEASURE)
    for _ in range(WINDOW):
        sequencer.fall(dec)


def test_whole_window_joins_the_count_one_edge_after_its_last_decision():
    sequencer = locked_sequencer()
    measured_window(sequencer)
    assert sequencer.mode[0] == CALIBRATE
    assert sequencer.window[0] == WINDOW and sequencer.window_valid[0]
    assert sequencer.count[0] == 0
    sequencer.fall(False)
    assert sequencer.count[0] == WINDOW and not sequencer.window_valid[0]
    for _ in range(50):
        sequencer.fall(False)
    assert sequencer.count[0] == WINDOW


def test_scan_reaching_the_adding_edge_discards_the_window():
    sequencer = locked_sequencer()
    run_to(sequencer, MEASURE)
    for _ in range(WINDOW - 2):
        sequencer.fall(True)
    for _ in range(3):
        sequencer.fall(True, scan_en=True)
    assert sequencer.mode[0] == CALIBRATE and sequencer.scan_on[0]
    assert sequencer.count[0] == 0 and not sequencer.window_valid[0]


# TEST_EN low at the 199th decision reaches the logic on the adding edge, and
# at the 200th only after it.
def test_disable_reaching_the_adding_edge_discards_the_window():
    sequencer = locked_sequencer()
    run_to(sequencer, MEASURE)
    for _ in range(WINDOW - 2):
        sequencer.fall(True)
    for _ in range(3):
        sequencer.fall(True, test_en=False)
    assert sequencer.mode[0] == OFF
    assert sequencer.count[0] == 0


def test_disable_at_the_last_decision_keeps_the_window():
    sequencer = locked_sequencer()
    run_to(sequencer, MEASURE)
    for _ in range(WINDOW - 1):
        sequencer.fall(True)
    for _ in range(3):
        sequencer.fall(True, test_en=False)
    assert sequencer.mode[0] == OFF
    assert sequencer.count[0] == WINDOW


def test_disable_discards_the_window_and_keeps_the_count():
    sequencer = locked_sequencer()
    measured_window(sequencer)
    run_to(sequencer, MEASURE)
    for _ in range(100):
        sequencer.fall(False)
    for _ in range(10):
        sequencer.fall(True, test_en=False)
    assert sequencer.mode[0] == OFF
    assert sequencer.count[0] == 200


def test_count_saturates():
    sequencer = locked_sequencer()
    run_to(sequencer, MEASURE)
    sequencer.count[:] = COUNT_MAX - 10
    for _ in range(WINDOW + 1):
        sequencer.fall(True)
    assert sequencer.count[0] == COUNT_MAX


# scan
def test_scan_starts_on_the_third_edge_after_scan_en():
    sequencer = locked_sequencer()
    sequencer.count[:] = 0x400001
    for _ in range(2):
        sequencer.fall(False, scan_en=True, scan_in=True)
        assert sequencer.count[0] == 0x400001
    sequencer.fall(False, scan_en=True, scan_in=True)
    assert sequencer.count[0] == -0x7FFFFD


def test_scan_ends_two_edges_after_scan_en_falls():
    sequencer = locked_sequencer()
    sequencer.count[:] = 1
    for _ in range(3):
        sequencer.fall(False, scan_en=True)
    for expected in [4, 8, 8]:
        sequencer.fall(False, scan_en=False)
        assert sequencer.count[0] == expected


def test_scan_reads_msb_first_from_the_third_rising_edge_and_restores():
    sequencer = locked_sequencer()
    sequencer.count[:] = -5
    bits = []
    for edge in range(SHIFTS + 2):
        # rising edge ahead of this falling edge
        if edge >= 2:
            bits.append(bool(sequencer.scan_out[0]))
        sequencer.fall(False, scan_en=edge < SHIFTS, scan_in=sequencer.scan_out)
    value = int("".join("1" if bit else "0" for bit in bits), 2)
    assert len(bits) == SHIFTS
    assert value - (1 << SHIFTS) == -5
    assert sequencer.count[0] == -5


def test_runs_are_independent():
    sequencer = locked_sequencer(runs=2)
    measured_window(sequencer, np.array([True, False]))
    sequencer.fall(False)
    assert list(sequencer.count) == [WINDOW, -WINDOW]
