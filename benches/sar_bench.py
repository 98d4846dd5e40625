#!/usr/bin/env python3
"""Trim SAR logic benches in Icarus."""

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LOGIC = ROOT / "benches" / "logic"
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(LOGIC))

from cocotb_tools.runner import get_runner  # noqa: E402

from mast_quiet.measure import MeasurementError  # noqa: E402

RTL = [ROOT / "rtl" / "sar_trim.sv"]
COCOTB_TESTS = ["every_target", "reset_mid_search", "start_held_high", "start_pulsed_twice"]
UNKNOWN_LINE = re.compile(r"^unknown_outputs = (\d+)$", re.MULTILINE)
FINISHED_LINE = "reset test finished"


def mismatches(path, tests=COCOTB_TESTS):
    """Sum of the mismatch counts that the cocotb tests wrote; every test must have written its own."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no results from the cocotb bench")
    try:
        counts = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise MeasurementError(f"{path}: {error}") from error
    missing = [test for test in tests if test not in counts]
    if missing:
        raise MeasurementError(f"{path}: no count from {', '.join(missing)}")
    for test in tests:
        if not isinstance(counts[test], int) or isinstance(counts[test], bool) or counts[test] < 0:
            raise MeasurementError(f"{path}: count of {test} is {counts[test]!r}")
    return sum(counts[test] for test in tests)


def unknown_outputs(log):
    """The unknown-output count that the reset test printed as it finished."""
    found = UNKNOWN_LINE.findall(log)
    if len(found) != 1 or FINISHED_LINE not in log:
        raise MeasurementError("the reset test did not finish with one count of unknown outputs")
    return int(found[0])


def run_cocotb(work):
    results = work / "cocotb_counts.json"
    results.unlink(missing_ok=True)
    runner = get_runner("icarus")
    runner.build(sources=RTL, hdl_toplevel="sar_trim", build_dir=work / "cocotb",
                 timescale=("1ns", "1ps"), always=True, log_file=work / "cocotb_build.log")
    runner.test(test_module="sar_cocotb", hdl_toplevel="sar_trim", build_dir=work / "cocotb",
                test_dir=work / "cocotb", seed=1, extra_env={"SAR_RESULTS": str(results)},
                results_xml=str(work / "cocotb_results.xml"), log_file=work / "cocotb.log")
    return mismatches(results)


def run_reset_test(work):
    image = work / "sar_reset.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, RTL),
                    str(LOGIC / "sar_reset_tb.sv")], check=True)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    (work / "sar_reset.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasurementError(f"vvp stopped with status {result.returncode}")
    return unknown_outputs(result.stdout)


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "sar")) / "sar_logic"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    try:
        print("sar_bench: cocotb bench against the model", flush=True)
        failures = run_cocotb(work)
        print(f"sar_bench: {failures} mismatches, log in {work / 'cocotb.log'}", flush=True)

        print("sar_bench: reset test", flush=True)
        unknown = run_reset_test(work)
        print(f"sar_bench: {unknown} unknown output samples, log in {work / 'sar_reset.log'}", flush=True)
    except (MeasurementError, subprocess.CalledProcessError, OSError) as error:
        print(f"sar_bench: {error}", file=sys.stderr)
        return 1

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
