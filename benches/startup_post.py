#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# startup_post.py : offset of the first measurement window
# ------------------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.getcwd())

from maziq.measure import MeasurementError, offset_from_count, read_figures, require, whole_count


def main():
    log = os.path.join(os.environ["SIGNOFF_DIR"], "run.log")
    with open(log, errors="replace") as handle:
        figures = read_figures(handle.read())

    count = whole_count(figures, "first_window_count")
    cycles = whole_count(figures, "first_window_cycles")
    sigma = require(figures, "noise_rms_uv") * 1e-6

    offset, bounded = offset_from_count(count, cycles, sigma)
    if bounded:
        print("note: every decision agreed, so the offset is a lower bound")
    print(f"offset_signed_uv = {offset * 1e6:.2f}")
    print(f"offset_uv = {abs(offset) * 1e6:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, OSError, KeyError) as error:
        print(f"startup_post: {error}", file=sys.stderr)
        sys.exit(1)
