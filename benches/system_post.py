#!/usr/bin/env python3
"""Settling, trim result and error of the whole-regulator run."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))
from mast_quiet.measure import MeasurementError  # noqa: E402
from mast_quiet.transient import load_traces, settling_time, window_mean  # noqa: E402

STEP_AT = 100e-6
SETTLED = (180e-6, 190e-6)
FINAL = (380e-6, 400e-6)
TARGET = 1.8
BITS = ["t4", "t3", "t2", "t1", "t0"]


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        time, traces = load_traces(run / "system.txt", ["vout", "done", "vlogic"] + BITS)
        vout = traces["vout"]
        settled = window_mean(time, vout, *SETTLED)
        half = 0.5 * traces["vlogic"][-1]
        done = traces["done"][-1] > half
        code = sum(16 >> index for index, bit in enumerate(BITS) if traces[bit][-1] > half)
        final = window_mean(time, vout, *FINAL)
    except MeasurementError as error:
        print(f"system_post: {error}", file=sys.stderr)
        return 1
    try:
        before = time <= SETTLED[1]
        settle = settling_time(time[before], vout[before], STEP_AT, settled, 0.01)
        print(f"settle_1pct_us = {settle * 1e6:.2f}")
    except MeasurementError as error:
        print(f"system_post: settling not measured: {error}", file=sys.stderr)
    print(f"sar_done = {int(done)}")
    print(f"trim_code = {code}")
    print(f"err_untrimmed_pct = {100 * (settled - TARGET) / TARGET:.3f}")
    if not done:
        print("system_post: the SAR never asserted done, so no final error is given", file=sys.stderr)
        return 0
    print(f"err_final_pct = {100 * (final - TARGET) / TARGET:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
