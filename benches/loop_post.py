#!/usr/bin/env python3
"""Phase margins of a loop bench from its broken-loop AC data."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))
from mast_quiet.measure import MeasurementError, load_wrdata, phase_margin  # noqa: E402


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
            if not figure.startswith("pm_") or not figure.endswith("_deg"):
                raise MeasurementError(f"{pair}: the figure must be named pm_LOOP_deg")
            margin = phase_margin(*load_wrdata(run / data))
            loop = figure[len("pm_"):-len("_deg")]
            lines.append(f"{figure} = {margin.pm_deg:.2f}")
            lines.append(f"{loop}_peak_gain = {margin.peak_gain:.4g}")
            lines.append(f"gm_{loop}_db = {margin.gm_db:.2f}")
            if margin.gm_bounded:
                print(f"loop_post: {data}: phase lag stays under 180 degrees, gain margin is the attenuation "
                      "at the last frequency", file=sys.stderr)
            crossings = ", ".join(f"{hz:.4g} Hz" for hz in margin.crossings_hz) or "none"
            print(f"loop_post: {data}: unity crossings {crossings}", file=sys.stderr)
    except MeasurementError as error:
        print(f"loop_post: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
