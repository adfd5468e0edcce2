#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# agreement.py : start-up settling, model against extracted core
# ------------------------------------------------------------------------------
import dataclasses
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.getcwd())
sys.path.insert(0, os.path.join(os.getcwd(), "benches"))

import model as model_bench
import transient
from maziq import model
from maziq.measure import MeasurementError, read_figures

DONE_LEVEL = 0.45          # below the stop level of 0.9 V at every corner


# ==============================================================================
# Transistor start-up, stopped at DONE
# ==============================================================================
def patched(text, old, new):
    if text.count(old) != 1:
        raise MeasurementError(f"the startup deck no longer holds exactly one '{old}'")
    return text.replace(old, new)


def transistor_startup(run):
    noise = model_bench.comparator_noise(run)
    sigma = noise["noise_uv"] * 1e-6
    injection = transient.Injection(run, "startup", sigma, transient.input_response(run))
    deck = run.render(transient.BENCHES["startup"]["deck"], TSTOP=f"{injection.stop:.4e}",
                      SHIFT=transient.shift_lines(run, "inp"), SEQUENCER=run.sequencer("maziq_bench_startup.vvp"))
    deck = patched(deck, "stop when v(finished) gt 0.9", "stop when v(done) gt 0.9")
    deck = patched(deck, f"{run.folder}/startup.dat", f"{run.folder}/agreement.dat")
    figures = read_figures(run.simulate("agreement", deck))
    transient.check_shift(figures)
    table = run.table("agreement.dat")

    # falling clock edges after the preset ends, up to DONE, as the tester counts them
    half = run.vdd / 2
    preset_end = transient.one_crossing(table, "v(pre)", half, rising=False)
    lock = transient.one_crossing(table, "v(gear)", half, rising=False)
    done = transient.one_crossing(table, "v(done)", DONE_LEVEL, rising=True)
    falls = np.array(transient.crossings(table["time"], table["v(clk)"], half, rising=False))
    settle = int(np.sum((falls > preset_end) & (falls <= done)))
    coarse = int(np.sum((falls > preset_end) & (falls < lock))) - 1
    return noise, injection, settle, coarse


# ==============================================================================
# Model start-up
# ==============================================================================
def model_startup(noise, pumps, injection):
    """The model's start-up with noiseless decisions and the bench's noise sequence.

    Transistors are silent in transient and the clamp cuts the injected
    noise off during calibration, so the model calibrates without noise as
    well, and takes the injected sequence only while measuring.
    """
    values = model_bench.parameters(noise, pumps, {"k_ps": 0.0}, taps=())
    values = dataclasses.replace(values, sigma=0.0, supply_rms=0.0)
    cycles = np.arange(transient.BENCHES["startup"]["cycles"])
    result = model.simulate(values, runs=1, windows=0, seed=0, injected=injection.intended(cycles))
    return int(result.settle[0]), int(result.coarse[0])


def main():
    run = transient.Run()
    with ThreadPoolExecutor(max_workers=2) as pool:
        pump_job = pool.submit(model_bench.pump, run)
        transistor_job = pool.submit(transistor_startup, run)
        pumps = pump_job.result()
        noise, injection, settle, coarse = transistor_job.result()
    if run.unjudged():
        raise MeasurementError(f"time reversals of {', '.join(run.unjudged())} were not judged against the saved waveform")

    modelled, modelled_coarse = model_startup(noise, pumps, injection)
    show = transient.print_figure
    for name in ("noise_uv", "balance_correction_mv"):
        show(name, noise[name], "{:.6g}")
    for name in ("a_cal", "vpre_v", "coarse_input_d0_uv", "coarse_input_held_uv", "fine_input_d0_uv", "fine_input_held_uv"):
        show(name, pumps[name], "{:.6g}")
    show("transistor_coarse_cycles", coarse, "{:d}")
    show("model_coarse_cycles", modelled_coarse, "{:d}")
    show("transistor_settle_cycles", settle, "{:d}")
    show("model_settle_cycles", modelled, "{:d}")
    if settle <= 0:
        raise MeasurementError(f"the transistor start-up settled in {settle} cycles")
    show("settle_error_pct", 100 * abs(modelled - settle) / settle, "{:.3g}")

    # the coarse part alone, without the fixed first fine window
    if coarse <= 0:
        raise MeasurementError(f"the transistor start-up locked after {coarse} coarse cycles")
    show("coarse_error_pct", 100 * abs(modelled_coarse - coarse) / coarse, "{:.3g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasurementError, OSError, KeyError, ValueError) as error:
        print(f"agreement: {error}", file=sys.stderr)
        sys.exit(1)
