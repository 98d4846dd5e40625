#!/usr/bin/env python3
"""Comparator offset for the trim-yield sweep."""

import sys
from pathlib import Path

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "python"))

from mast_quiet.spice_session import SpiceError, SpiceSession  # noqa: E402
from trim import COMPARATOR_DECK, SOURCE_RESISTANCE, Comparator, environment, quiet  # noqa: E402

RANGES = (1.2, 1.8)


def main():
    run_dir = Path(environment("DIR"))
    header = environment("HEADER")
    netlist = environment("NETLIST")
    seed = environment("SEED", "none")
    vdd = float(environment("VDD"))
    vlogic = float(environment("VLOGIC"))
    print(f"comparator_offset: seed {seed}, {vdd:g} V in", flush=True)

    spice = SpiceSession(run_dir / "comparator_offset.log")
    offsets = {}
    try:
        spice.command("set num_threads=1")

        # bisect the flip point at each range's target
        for vtarget in RANGES:
            deck = run_dir / f"comparator_{int(vtarget * 10)}.sp"
            deck.write_text(COMPARATOR_DECK.format(label=f"seed {seed}, {vtarget} V", header=header,
                                                   netlist=netlist, resistance=f"{SOURCE_RESISTANCE:g}",
                                                   vdd=vdd, vlogic=vlogic, vtarget=vtarget))
            spice.command(f"source {deck}")
            offsets[vtarget] = Comparator(spice, vlogic, vtarget).offset()
            print(f"comparator_offset: {vtarget} V target, flips {offsets[vtarget] * 1e3:+.3f} mV above",
                  flush=True)
            spice.command("remcirc")
    except SpiceError as error:
        print(f"comparator_offset: simulation failed, {quiet(error)}", flush=True)
        return 1
    finally:
        spice.close()

    print(f"offset12_mv = {offsets[1.2] * 1e3:.4f}")
    print(f"offset18_mv = {offsets[1.8] * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
