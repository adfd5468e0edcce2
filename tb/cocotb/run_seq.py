# ------------------------------------------------------------------------------
# run_seq.py : builds and runs the sequencer cocotb testbench
# ------------------------------------------------------------------------------
import argparse
import json
import shutil
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path[:0] = [str(HERE), str(ROOT)]

# The stepped tests give each offset in a window a lane of its own. The
# others need fewer lanes, and Icarus spends its time on every lane.
BUILDS = {
    "lanes64":  (64,  ["start_up_and_windows", "coarse_limit_and_retry", "saturation", "scan_reads", "random_traffic"]),
    "lanes256": (256, ["test_en_stepped", "scan_en_stepped"]),
}
TESTS = [name for _, names in BUILDS.values() for name in names]


def main():
    parser = argparse.ArgumentParser(description="Sequencer RTL against its cycle model")
    parser.add_argument("--build", default=str(ROOT / "build" / "cocotb"), help="build folder")
    args = parser.parse_args()
    build = Path(args.build).resolve()

    # Exit 2 means the testbench could not run, and 1 that it ran and failed.
    for tool in ["iverilog", "vvp"]:
        if shutil.which(tool) is None:
            print(f"missing tool: {tool}")
            return 2
    try:
        from cocotb_tools.runner import get_runner
    except ImportError:
        print("missing package: cocotb")
        return 2

    # ==========================================================================
    # Build and run
    # ==========================================================================
    build.mkdir(parents=True, exist_ok=True)
    tally = build / "tally.jsonl"
    tally.unlink(missing_ok=True)
    for folder, (lanes, names) in BUILDS.items():
        runner = get_runner("icarus")
        try:
            runner.build(sources=[ROOT / "rtl" / "maziq_seq.sv", HERE / "seq_lanes.sv"], hdl_toplevel="seq_lanes",
                         parameters={"LANES": lanes}, build_dir=build / folder, always=True)
            runner.test(test_module="test_maziq_seq", hdl_toplevel="seq_lanes", testcase=names, seed=1,
                        build_dir=build / folder, test_dir=build / folder, results_xml="results.xml",
                        extra_env={"SEQ_TALLY": str(tally)})
        except (SystemExit, Exception) as error:
            print(f"simulation did not run: {error}")
            return 2

    # ==========================================================================
    # Tally
    # ==========================================================================
    results = {}
    if tally.exists():
        for line in tally.read_text().splitlines():
            record = json.loads(line)
            results[record["test"]] = record
    missing = [name for name in TESTS if name not in results]
    for name in TESTS:
        if name in results:
            print(f"{name:24s} {results[name]['edges']:6d} edges {results[name]['failures']:8d} failures")
    if missing:
        print(f"tests that did not finish: {' '.join(missing)}")
        return 2
    failures = sum(record["failures"] for record in results.values())
    print(f"failures = {failures}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
