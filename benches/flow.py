#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# flow.py : sequencer through the stock flow, slack and routing
# ------------------------------------------------------------------------------
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path.cwd()
DESIGN = Path("sky130hd") / "maziq_seq" / "base"
CORNERS = ["slow", "fast"]
AGREEMENT_NS = 0.005


class BenchError(Exception):
    pass


def read(path):
    if not path.is_file():
        raise BenchError(f"missing report: {path}")
    return path.read_text()


def metric(path, key):
    try:
        value = json.loads(read(path))[key]
        return float(value)
    except (KeyError, TypeError, ValueError, json.JSONDecodeError) as error:
        raise BenchError(f"{path}: no number under {key} ({error})")


# ==============================================================================
# Slack at each corner
# ==============================================================================
def slacks(work):
    path = work / "reports" / DESIGN / "6_corners.rpt"
    found = {}
    for line in read(path).splitlines():
        match = re.fullmatch(r"corner (\S+)\s+setup_slack_ns\s+(\S+)\s+hold_slack_ns\s+(\S+)", line.strip())
        if not match:
            raise BenchError(f"{path}: unparsed line '{line}'")
        try:
            found[match[1]] = (float(match[2]), float(match[3]))
        except ValueError:
            raise BenchError(f"{path}: unparsed slack in '{line}'")
    if sorted(found) != sorted(CORNERS):
        raise BenchError(f"{path}: corners {sorted(found)}, expected {CORNERS}")
    setup = min(value[0] for value in found.values())
    hold = min(value[1] for value in found.values())

    # The flow's own metrics take the worst over its corners too.
    metrics = work / "logs" / DESIGN / "6_report.json"
    for name, value in [("setup", setup), ("hold", hold)]:
        reported = metric(metrics, f"finish__timing__{name}__ws")
        if abs(reported - value) > AGREEMENT_NS:
            raise BenchError(f"{name} slack {value} ns at the corners against {reported} ns in {metrics}")
    return setup, hold, found


# ==============================================================================
# Violations after detailed routing
# ==============================================================================
def route_violations(work):
    counted = metric(work / "logs" / DESIGN / "5_2_route.json", "detailedroute__route__drc_errors")
    listed = len(re.findall(r"^\s*violation type", read(work / "reports" / DESIGN / "5_route_drc.rpt"), re.MULTILINE))
    return max(int(counted), listed)


def main():
    if "SIGNOFF_DIR" not in os.environ:
        raise BenchError("SIGNOFF_DIR is not set")
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    work = folder / "flow"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    log = folder / "flow.log"
    with open(log, "w") as file:
        result = subprocess.run(["bash", str(ROOT / "flow" / "run_flow.sh"), str(work)], stdout=file,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise BenchError(f"flow failed (exit {result.returncode}), see {log}")

    setup, hold, corners = slacks(work)
    violations = route_violations(work)
    for corner, (corner_setup, corner_hold) in corners.items():
        print(f"# {corner}: setup {corner_setup:.4f} ns, hold {corner_hold:.4f} ns")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"flow: {error}")
        sys.exit(1)
