#!/usr/bin/env python3
"""Phase margins of a loop bench from its broken-loop AC data."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))
from mast_quiet.measure import MeasurementError, load_wrdata, phase_margin  # noqa: E402

# The I loop's gain follows the pass array's transconductance, which falls with the load, so at
# 1 mA and under it stays below unity at every frequency (peak 0.052 at 0.1 mA and 0.50 at 1 mA,
# fast). In a 0.2 Ohm short the output hardly moves, and the I loop at the limit peaks at 0.0081
# (fast) to 0.0116 (slow). Such loops cannot encircle -1 and keep 180 degrees. A peak under a
# tenth of these is a dead loop. Every other loop has the V loop's DC gain or the limiter's
# integrator in it and must cross.
BELOW_UNITY_FLOOR = {"iloop": 0.005, "iloop_limit": 0.0008}


def loop_figures(data, figure):
    """Phase margin, peak gain and gain margin of one loop, as printed figure lines."""
    if not figure.startswith("pm_") or not figure.endswith("_deg"):
        raise MeasurementError(f"{data.name}:{figure}: the figure must be named pm_LOOP_deg")
    loop = figure[len("pm_"):-len("_deg")]
    margin = phase_margin(*load_wrdata(data))

    # refuse a loop without gain
    if not margin.crossings_hz:
        floor = BELOW_UNITY_FLOOR.get(loop)
        if floor is None:
            raise MeasurementError(
                f"{data.name}: the {loop} loop never reaches unity gain (peak {margin.peak_gain:.3g}), "
                "so it has no phase margin")
        if margin.peak_gain < floor:
            raise MeasurementError(
                f"{data.name}: the {loop} loop's peak gain {margin.peak_gain:.3g} is under {floor:g}, "
                "so the loop is dead")
        print(f"loop_post: {data.name}: the {loop} loop stays below unity gain (peak "
              f"{margin.peak_gain:.3g}), read as 180 degrees", file=sys.stderr)

    if margin.gm_bounded:
        print(f"loop_post: {data.name}: phase lag stays under 180 degrees, gain margin is the attenuation "
              "at the last frequency", file=sys.stderr)
    crossings = ", ".join(f"{hz:.4g} Hz" for hz in margin.crossings_hz) or "none"
    print(f"loop_post: {data.name}: unity crossings {crossings}", file=sys.stderr)
    return [f"{figure} = {margin.pm_deg:.2f}",
            f"{loop}_peak_gain = {margin.peak_gain:.4g}",
            f"gm_{loop}_db = {margin.gm_db:.2f}"]


def main(pairs):
    """Each argument is DATA:FIGURE, e.g. loop_v.txt:pm_vloop_deg."""
    if not pairs:
        print("loop_post: usage: loop_post.py DATA:FIGURE ...", file=sys.stderr)
        return 2
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    lines = []
    try:
        for pair in pairs:
            data, _, figure = pair.partition(":")
            lines += loop_figures(run / data, figure)
    except MeasurementError as error:
        print(f"loop_post: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
