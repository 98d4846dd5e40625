#!/usr/bin/env python3
"""Largest gate voltages of the stress run."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))
from mast_quiet.measure import MeasurementError  # noqa: E402
from mast_quiet.stress import Waves, gate_stress, mos_devices, read_raw  # noqa: E402

VIN = "xboard.vin"
HOLD_B = "xboard.xdut.hold_b"
MONITOR_RAIL = "xboard.xdut.xmonitor.vm"
RUN_END = 300e-6


def report(label, worst):
    print(f"stress_post: {label}: {worst.volts:.4f} V across {worst.terminal} of {worst.device} "
          f"at {worst.time * 1e6:.2f} us", file=sys.stderr)


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        print("stress_post: reading the listing and the rawfile", file=sys.stderr)
        devices = mos_devices(run / "listing.txt")
        waves = Waves(*read_raw(run / "stress.raw"))
        print(f"stress_post: {len(devices)} MOS devices over {len(waves.time)} time points", file=sys.stderr)

        # refuse a rawfile that a failed transient left short of the deck's stop time
        if waves.time[-1] < RUN_END * (1 - 1e-6):
            raise MeasurementError(f"the run ends at {waves.time[-1] * 1e6:.2f} us, not {RUN_END * 1e6:.0f} us")
        worst = gate_stress(devices, waves)
        report("whole run", worst)

        # hold at full input: HOLD_B above half the monitor's rail, VIN within 1% of its top
        vin = waves.node(VIN)
        held = (waves.node(HOLD_B) > 0.5 * waves.node(MONITOR_RAIL)) & (vin > 0.99 * vin.max())
        hold = gate_stress(devices, waves, held) if held.any() else None
    except MeasurementError as error:
        print(f"stress_post: {error}", file=sys.stderr)
        return 1

    print(f"vgate_max_v = {worst.volts:.4f}")
    if hold is None:
        print("stress_post: HOLD_B is never asserted at full input in this run", file=sys.stderr)
    else:
        held_us = 1e6 * (waves.time[held].max() - waves.time[held].min())
        print(f"stress_post: held at full input over {held_us:.1f} us", file=sys.stderr)
        report("hold", hold)
        print(f"vgate_hold_v = {hold.volts:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
