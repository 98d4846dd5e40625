#!/usr/bin/env python3
"""Trim search from operating points."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT / "python"))

from mast_quiet.sar import SarTrim  # noqa: E402
from mast_quiet.spice_session import SpiceError, SpiceSession  # noqa: E402

OFFSET_RANGE = 12e-3
OFFSET_STEPS = 9
SOURCE_RESISTANCE = 1e3

DECK = """* Trim search, {label}
.include {header}
.include {netlist}
{top}

* supplies, bias and reference
Vin vin_src 0 {vdd}
Rin vin_src vin 50m
Vlogic vlogic 0 {vlogic}
Ibias vin ibias 5u
Vref vref_src 0 {vref:.9f}
Rref vref_src vref {resistance}
Vtarget vtarget_src 0 dc {vtarget}
Rtarget vtarget_src vtarget {resistance}

* logic inputs through a driver's resistance
Vsel sel_src 0 dc {sel}
Rsel sel_src sel18 {resistance}
{trim_sources}
Vclk clk_src 0 pulse(0 {vlogic} 0.2u 2n 2n 0.3u 10u 1)
Rclk clk_src cmp_clk {resistance}
Ccmp cmp_out 0 20f

* load and output capacitor
Iload vout 0 {iload}
Resr vout cap_esl {esr}
Lesl cap_esl cap_top 0.5n
Cext cap_top 0 1u

Xldo vin vout 0 vlogic vref ibias vtarget sel18 trim0 trim1 trim2 trim3 trim4 cmp_clk cmp_out ldo_top

.options method=gear reltol=1e-4
.end
"""


def environment(name, default=None):
    value = os.environ.get(f"SIGNOFF_{name}")
    if value is None:
        if default is None:
            raise SystemExit(f"trim: SIGNOFF_{name} is not set")
        return default
    return value


def quiet(error):
    """Keep ngspice's 'name = value' fragments from reading as figures."""
    return str(error).replace(" = ", "=")


def reference_voltage(seed):
    """Draw the sample's reference, 0.6 V with a uniform 3 % spread."""
    if seed is None:
        return 0.6
    u = np.random.default_rng(seed).uniform(-1.0, 1.0)
    return 0.6 * (1.0 + 0.03 * u)


class TrimBench:
    def __init__(self, spice, vlogic, vtarget):
        self.spice = spice
        self.vlogic = vlogic
        self.vtarget = vtarget

    def set_code(self, code):
        for bit in range(5):
            level = self.vlogic if code >> bit & 1 else 0.0
            self.spice.command(f"alter vtrim{bit} dc = {level}")

    def output(self, code):
        """Operating point at a code; returns VOUT."""
        self.set_code(code)
        self.spice.command("op")
        vout = self.spice.last("vout")
        self.spice.command("destroy all")
        return vout

    def decision(self, vtarget):
        """One clocked comparison against a target; True when the comparator says VOUT is above it."""
        self.spice.command(f"alter vtarget dc = {vtarget:.9f}")

        # A clock edge taken in one large step can stall Gear near the flip, so a finer
        # step is tried once before the run is given up.
        try:
            self.spice.command("tran 1n 0.7u")
        except SpiceError as error:
            print(f"trim: transient failed ({quiet(error)}), retrying with 0.2 ns steps", flush=True)
            self.spice.command("destroy all")
            self.spice.command("tran 0.2n 0.7u 0 0.2n")
        out = self.spice.last("cmp_out")
        self.spice.command("destroy all")
        return out > self.vlogic / 2

    def offset(self, vout):
        """Bisect on VOUT - VTARGET for the point where the comparator's decision flips."""
        low, high = -OFFSET_RANGE, OFFSET_RANGE
        if self.decision(vout - low) or not self.decision(vout - high):
            raise SpiceError(f"comparator offset lies outside +-{OFFSET_RANGE * 1e3:.0f} mV")
        for _ in range(OFFSET_STEPS):
            middle = 0.5 * (low + high)
            if self.decision(vout - middle):
                high = middle
            else:
                low = middle
        self.spice.command(f"alter vtarget dc = {self.vtarget}")
        return 0.5 * (low + high)


def main():
    parser = argparse.ArgumentParser(description="Trim search from operating points")
    parser.add_argument("--top", action="append", help="netlists above the listed cells, ldo_top first")
    args = parser.parse_args()

    # read the run's conditions
    run_dir = Path(environment("DIR"))
    header = environment("HEADER")
    netlist = environment("NETLIST")
    seed_text = os.environ.get("SIGNOFF_SEED")
    seed = int(seed_text) if seed_text else None
    vdd = float(environment("VDD"))
    vlogic = float(environment("VLOGIC"))
    vtarget = float(environment("VRANGE"))
    iload = float(environment("ILOAD"))
    esr = float(environment("ESR", "0.01"))
    if vtarget not in (1.2, 1.8):
        raise SystemExit(f"trim: no range {vtarget} V")
    tops = [ROOT / name for name in args.top or ["circuits/ldo_top.sp", "circuits/ldo_core.sp"]]
    for top in tops:
        if not top.is_file():
            raise SystemExit(f"trim: {top} is missing")
    top = "\n".join(f".include {name}" for name in tops)
    vref = reference_voltage(seed)
    print(f"trim: seed {seed}, VREF {vref:.5f} V, {vtarget} V range, {iload * 1e3:g} mA", flush=True)

    # write the deck
    trim_sources = "\n".join(
        f"Vtrim{bit} trim{bit}_src 0 dc {vlogic if bit == 4 else 0}\n"
        f"Rtrim{bit} trim{bit}_src trim{bit} {SOURCE_RESISTANCE:g}" for bit in range(5))
    deck = run_dir / "trim.sp"
    deck.write_text(DECK.format(
        label=f"seed {seed}", header=header, netlist=netlist, top=top, vdd=vdd, vlogic=vlogic,
        vref=vref, vtarget=vtarget, sel=vlogic if vtarget == 1.8 else 0, trim_sources=trim_sources,
        iload=iload, esr=esr, resistance=f"{SOURCE_RESISTANCE:g}"))

    spice = SpiceSession(run_dir / "trim.log")
    try:
        spice.command("set num_threads=1")
        spice.command(f"source {deck}")
        bench = TrimBench(spice, vlogic, vtarget)

        # measure the untrimmed output
        vout_before = bench.output(16)
        print(f"trim: code 16 gives {vout_before:.5f} V", flush=True)

        # find this sample's comparator offset in place
        offset = bench.offset(vout_before)
        print(f"trim: comparator flips {offset * 1e3:+.3f} mV above the target", flush=True)

        # step the SAR, one operating point per bit
        sar = SarTrim()
        sar.falling_edge(True, False)
        while not sar.done:
            code = sar.trim
            vout = bench.output(code)
            above = vout - vtarget > offset
            print(f"trim: code {code:2d} gives {vout:.5f} V, {'above' if above else 'below'}", flush=True)
            sar.falling_edge(True, above)
        vout_after = bench.output(sar.trim)
    except SpiceError as error:
        print(f"trim: simulation failed, {quiet(error)}", flush=True)
        return 1
    finally:
        spice.close()

    # report
    print(f"err_before_pct = {100 * (vout_before - vtarget) / vtarget:.4f}")
    print(f"err_after_pct = {100 * (vout_after - vtarget) / vtarget:.4f}")
    print(f"trim_code = {sar.trim}")
    print(f"offset_mv = {offset * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
