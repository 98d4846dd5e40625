#!/usr/bin/env python3
"""Save list for the stress bench."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))
from mast_quiet.measure import MeasurementError  # noqa: E402
from mast_quiet.stress import mos_devices, write_save_script  # noqa: E402


def main():
    listing, script = sys.argv[1:3]
    try:
        devices = mos_devices(listing)
    except MeasurementError as error:
        print(f"stress_saves: {error}", file=sys.stderr)
        return 1
    nodes = write_save_script(devices, script)
    print(f"stress_saves: {len(devices)} MOS devices, {nodes} terminal nodes saved")
    return 0


if __name__ == "__main__":
    sys.exit(main())
