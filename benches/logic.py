#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# logic.py : sequencer testbench and reset test
# ------------------------------------------------------------------------------
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path.cwd()
PYTHON = ROOT / "build" / "venv" / "bin" / "python"


class BenchError(Exception):
    pass


def run(command, log, cwd=None):
    """Runs a command with its output in log, and returns that output."""
    with open(log, "w") as file:
        result = subprocess.run(command, cwd=cwd, stdout=file, stderr=subprocess.STDOUT, text=True)
    text = Path(log).read_text()
    return result.returncode, text


def figure(text, name, source):
    found = re.findall(rf"^{name} = (\d+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"{source}: expected one line '{name} = N', found {len(found)}")
    return int(found[0])


# ==============================================================================
# cocotb testbench against the cycle model
# ==============================================================================
def model_bench(folder):
    if not PYTHON.exists():
        raise BenchError(f"missing tool: {PYTHON}")
    code, text = run([str(PYTHON), str(ROOT / "tb" / "cocotb" / "run_seq.py"), "--build", str(folder / "cocotb")],
                     folder / "cocotb.log")
    if code not in (0, 1):
        raise BenchError(f"cocotb testbench did not run (exit {code}), see {folder / 'cocotb.log'}")
    failures = figure(text, "failures", "cocotb testbench")
    if (failures == 0) != (code == 0):
        raise BenchError(f"cocotb testbench exit {code} disagrees with {failures} failures")
    return failures


# ==============================================================================
# Reset test in Icarus
# ==============================================================================
def reset_test(folder):
    for tool in ["iverilog", "vvp"]:
        if shutil.which(tool) is None:
            raise BenchError(f"missing tool: {tool}")
    image = folder / "seq_reset_tb.vvp"
    code, _ = run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "rtl" / "maziq_seq.sv"),
                   str(ROOT / "tb" / "seq_reset_tb.sv")], folder / "reset_build.log")
    if code != 0:
        raise BenchError(f"reset test did not build, see {folder / 'reset_build.log'}")
    code, text = run(["vvp", "-n", str(image)], folder / "reset.log")
    if code != 0:
        raise BenchError(f"reset test did not run (exit {code}), see {folder / 'reset.log'}")
    if figure(text, "reset_checks", "reset test") == 0:
        raise BenchError("reset test sampled no outputs")
    return figure(text, "reset_unknowns", "reset test")


def main():
    if "SIGNOFF_DIR" not in os.environ:
        raise BenchError("SIGNOFF_DIR is not set")
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    failures = model_bench(folder)
    unknowns = reset_test(folder)
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"logic: {error}")
        sys.exit(1)
