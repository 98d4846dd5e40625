#!/usr/bin/env python3
"""Largest gate voltage of the stress bench's operating point."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))
from mast_quiet.measure import MeasurementError  # noqa: E402
from mast_quiet.stress import gate_stress  # noqa: E402


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        worst = gate_stress(run / "devices.txt")
    except MeasurementError as error:
        print(f"stress_post: {error}", file=sys.stderr)
        return 1
    print(f"stress_post: {worst.devices} devices, worst V{worst.terminal} on {worst.device}", file=sys.stderr)
    print(f"vgate_max_v = {worst.volts:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
