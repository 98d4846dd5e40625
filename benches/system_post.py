#!/usr/bin/env python3
"""Settling, trim result and error of the whole-regulator run."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))
from mast_quiet.measure import MeasurementError  # noqa: E402
from mast_quiet.transient import (crossings, load_traces, settling_margin, settling_time, window_mean,  # noqa: E402
                                  written_traces)

DECK = Path(__file__).resolve().parent / "system.sp"
STEP_AT = 100e-6
SETTLED = (180e-6, 190e-6)
FINAL = (380e-6, 400e-6)
TARGET = 1.8
BITS = ["t4", "t3", "t2", "t1", "t0"]

# half a trim step of the 1.8 V range, whose 32 codes span 10%
SETTLE_BAND = 0.5 * 0.1 / 32 * TARGET


def settling_margins(time, traces):
    """Settling margin of each code that the SAR tried, from the falling clock edge that applied it to the
    rising edge at which the comparator judged it."""
    half = 0.5 * traces["vlogic"][-1]
    rises = crossings(time, traces["clk"], half, rising=True)
    falls = crossings(time, traces["clk"], half, rising=False)
    done_at = crossings(time, traces["done"], half, rising=True)
    if not len(done_at):
        raise MeasurementError("done never rises")
    decisions = rises[rises < done_at[0]][-len(BITS):]
    if len(decisions) < len(BITS):
        raise MeasurementError(f"only {len(decisions)} comparator edges before done")
    margins = []
    for decision in decisions:
        before = falls[falls < decision]
        if not len(before):
            raise MeasurementError(f"no code change before the comparator edge at {decision:g} s")
        margins.append(settling_margin(time, traces["vout"], before[-1], decision, SETTLE_BAND))
    return margins


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        time, traces = load_traces(run / "system.txt", written_traces(DECK, "system.txt"))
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

    # settling of each code before the comparator's decision
    try:
        margins = settling_margins(time, traces)
    except MeasurementError as error:
        print(f"system_post: settling margins not measured: {error}", file=sys.stderr)
        return 1
    for bit, margin in zip(BITS, margins):
        print(f"settle_margin_{bit}_us = {margin * 1e6:.2f}")
    print(f"settle_margin_us = {min(margins) * 1e6:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
