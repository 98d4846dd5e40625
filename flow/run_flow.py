#!/usr/bin/env python3
"""Trim SAR through the stock OpenROAD flow."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from mast_quiet.flow_reports import derate_pct, route_violations, worst_slack  # noqa: E402
from mast_quiet.measure import MeasurementError  # noqa: E402

CONFIG = ROOT / "flow" / "config.mk"
PLATFORM = "ihp-sg13g2"
DESIGN = "sar_trim"
JOBS = 2


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        print("run_flow: FLOW_HOME does not point at the OpenROAD flow", file=sys.stderr)
        return 1

    # work in signoff's run folder, or in build/flow for `make flow`
    run = os.environ.get("SIGNOFF_DIR")
    work = Path(run).resolve() / "flow" if run else ROOT / "build" / "flow"

    # start from an empty work folder, since make would keep results of an older configuration
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    # Run the flow from synthesis to its final report. The stock `make lvs` fails as installed, so it
    # is not run.
    print(f"run_flow: {DESIGN} on {PLATFORM}, work in {work}", flush=True)
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"NUM_CORES={JOBS}"]
    with open(work / "make.log", "w") as log:
        process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            log.write(line)
            if line.startswith("Running "):
                print(f"run_flow: {line.strip()}", flush=True)
        status = process.wait()
    if status != 0:
        print(f"run_flow: the flow stopped with status {status}, see {work / 'make.log'}", file=sys.stderr)
        return 1

    # read the figures from the flow's reports
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    results = work / "results" / PLATFORM / DESIGN / "base"
    try:
        slack_slow = worst_slack(reports / "6_corner_slack.rpt", "slow")
        slack_fast = worst_slack(reports / "6_corner_slack.rpt", "fast")
        violations = route_violations(reports / "5_route_drc.rpt", logs / "5_2_route.log")
        derate = derate_pct(results / "6_final.sdc")
    except MeasurementError as error:
        print(f"run_flow: {error}", file=sys.stderr)
        return 1

    print(f"slack_slow_ns = {slack_slow:.4f}")
    print(f"slack_fast_ns = {slack_fast:.4f}")
    print(f"route_violations = {violations}")
    print(f"derate_pct = {derate:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
