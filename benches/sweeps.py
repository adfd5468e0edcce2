#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# sweeps.py : model sweeps of pump step, windows and noise
# ------------------------------------------------------------------------------
import argparse
import csv
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, os.getcwd())

from maziq import model

# The base case of the behavioural model thesis, Section 7.7, Table I
BASE = {"pump_up": 84e-6, "pump_down": 47e-6, "offset": 37e-3, "noise": 500e-6,
        "measure": 200, "calibrate": 200, "initial": 1000, "cycles": 1000000, "seed": 1}

SWEEPS = {
    "pump": ("pump step (uV, up and down equal)", [{"pump_up": step * 1e-6, "pump_down": step * 1e-6} for step in (5, 10, 20, 40, 84, 160)],
             lambda case: case["pump_up"] * 1e6),
    "window": ("measurement window (cycles, calibration window equal)", [{"measure": length, "calibrate": length} for length in (50, 100, 200, 400, 800)],
               lambda case: case["measure"]),
    "noise": ("comparator noise (uV rms)", [{"noise": noise * 1e-6} for noise in (125, 250, 500, 1000, 2000, 4000)],
              lambda case: case["noise"] * 1e6),
}


# ==============================================================================
# One sweep
# ==============================================================================
def sweep(name, output, command):
    label, changes, axis = SWEEPS[name]
    rows = []
    for change in changes:
        case = dict(BASE, **change)
        result = model.thesis(**case)
        rows.append({"x": axis(case), "gain_counts_per_uv": result["gain"] * 1e-6, "output_offset_counts": result["count"],
                     "calibration_sigma_uv": result["calibration_sigma"] * 1e6})

    table = os.path.join(output, f"sweep_{name}.csv")
    with open(table, "w", newline="") as handle:
        handle.write(f"# made by: {command}\n")
        handle.write(f"# behavioural model in the thesis's setting, 1M cycles, seed 1, swept: {label}\n")
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    print(f"wrote {table}")

    figure, gain_axes = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    gain_axes.grid(True, alpha=0.3)
    x = [row["x"] for row in rows]
    gain_axes.plot(x, [row["gain_counts_per_uv"] for row in rows], "o-", color="C0", label="gain")
    gain_axes.set_xscale("log")
    gain_axes.set_xlabel(label)
    gain_axes.set_ylabel("gain (counts per uV per 1M cycles)", color="C0")
    sigma_axes = gain_axes.twinx()
    sigma_axes.plot(x, [row["calibration_sigma_uv"] for row in rows], "s--", color="C1", label="calibration sigma")
    sigma_axes.set_ylabel("calibration sigma (uV)", color="C1")
    figure.text(0.99, 0.01, command, ha="right", va="bottom", fontsize=6, color="0.4")
    figure.tight_layout()
    picture = os.path.join(output, f"sweep_{name}.png")
    figure.savefig(picture)
    plt.close(figure)
    print(f"wrote {picture}")


def main():
    parser = argparse.ArgumentParser(description="model sweeps")
    parser.add_argument("--output", default="doc")
    arguments = parser.parse_args()
    command = "make sweeps (benches/sweeps.py)"
    os.makedirs(arguments.output, exist_ok=True)
    for name in SWEEPS:
        sweep(name, arguments.output, command)
    return 0


if __name__ == "__main__":
    sys.exit(main())
