#!/usr/bin/env python3
"""Trim search on settled points of one transient."""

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
OFFSET_STEPS = 7
SOURCE_RESISTANCE = 1e3

# settling of a new code, by count of steps
SETTLE_FIRST = 20e-6
SETTLE_MORE = 10e-6
SETTLE_TRIES = 4
SETTLE_WINDOW = 5e-6
SETTLE_TOLERANCE = 0.1e-3

# trim inputs step as ramps, since a step taken at a stopped point can stall the transient
EDGE_DELAY = 10e-9
EDGE = 20e-9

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

* logic inputs through a driver's resistance, clock stopped
Vsel sel_src 0 dc {sel}
Rsel sel_src sel18 {resistance}
{trim_sources}
Vclk clk_src 0 dc 0
Rclk clk_src cmp_clk {resistance}
Ccmp cmp_out 0 20f

* load and output capacitor
Iload vout 0 {iload}
Resr vout cap_esl {esr}
Lesl cap_esl cap_top 0.5n
Cext cap_top 0 1u

Xldo vin vout 0 vlogic vref ibias vtarget sel18 trim0 trim1 trim2 trim3 trim4 cmp_clk cmp_out ldo_top

.options method=gear reltol=1e-4 abstol=1e-10
.end
"""

COMPARATOR_DECK = """* Comparator offset, {label}
.include {header}
.include {netlist}

* clamped rail and clock path as in ldo_top
Vin vin 0 {vdd}
Vlogic vlogic 0 {vlogic}
Xclamp vin 0 vcl 0 0 vclamp
Vclk clk_src 0 pulse(0 {vlogic} 0.2u 2n 2n 0.3u 10u 1)
Rclk clk_src cmp_clk {resistance}
Xshiftclk vcl vlogic 0 cmp_clk clkh clkhb 0 0 level_shifter

* output held at the range, target through its source resistance
Vout vout 0 {vtarget}
Vtarget vtarget_src 0 dc {vtarget}
Rtarget vtarget_src vtarget {resistance}
Xcompare vcl vlogic 0 vout vtarget clkh cmp_out comparator
Ccmp cmp_out 0 20f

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


class Comparator:
    """Clocked decisions of the comparator alone, each from its own operating point."""

    def __init__(self, spice, vlogic, vtarget):
        self.spice = spice
        self.vlogic = vlogic
        self.vtarget = vtarget

    def decision(self, vtarget):
        """True when the comparator says the output is above this target."""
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

    def offset(self):
        """Bisect on VOUT - VTARGET for the point where the decision flips."""
        low, high = -OFFSET_RANGE, OFFSET_RANGE
        if self.decision(self.vtarget - low) or not self.decision(self.vtarget - high):
            raise SpiceError(f"comparator offset lies outside +-{OFFSET_RANGE * 1e3:.0f} mV")
        for _ in range(OFFSET_STEPS):
            middle = 0.5 * (low + high)
            if self.decision(self.vtarget - middle):
                high = middle
            else:
                low = middle
        return 0.5 * (low + high)


class Regulator:
    """One transient of the whole regulator, stopped at each new code once VOUT has settled."""

    def __init__(self, spice, vlogic):
        self.spice = spice
        self.vlogic = vlogic
        self.levels = [0.0, 0.0, 0.0, 0.0, vlogic]
        self.started = False

    def now(self):
        return self.spice.last("time") if self.started else 0.0

    def run_to(self, stop):
        """Advance the transient to the given time."""
        # An exact stop time forces a breakpoint, and Gear has stalled restarting from one.
        self.spice.command(f"stop when time > {stop:.9e}")
        if self.started:
            self.spice.command("resume")
        else:
            self.spice.command("tran 0.1u 10m 0 0.5u")
            self.started = True
        self.spice.command("delete all")
        reached = self.now()
        if not stop <= reached < stop + 1e-6:
            raise SpiceError(f"transient stopped at {reached:.4e} s, not just after {stop:.4e} s")

    def output(self, code):
        """Settled VOUT at a code; fails if it has not settled."""
        edge = self.now() + EDGE_DELAY
        for bit in range(5):
            level = self.vlogic if code >> bit & 1 else 0.0
            self.spice.command(f"alter @vtrim{bit}[pulse] = [ {self.levels[bit]:g} {level:g} {edge:.9e} "
                               f"{EDGE:g} {EDGE:g} 10 20 1 ]")
            self.levels[bit] = level
        stop = self.now() + SETTLE_FIRST
        for _ in range(SETTLE_TRIES):
            self.run_to(stop)
            time = self.spice.vector("time")
            vout = self.spice.vector("vout")
            window = [v for t, v in zip(time, vout) if t >= stop - SETTLE_WINDOW]
            if max(window) - min(window) < SETTLE_TOLERANCE:
                return vout[-1]
            stop += SETTLE_MORE
        raise SpiceError(f"code {code} did not settle to {SETTLE_TOLERANCE * 1e3:g} mV")


def main():
    parser = argparse.ArgumentParser(description="Trim search on settled points of one transient")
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

    # write the decks
    levels = [0, 0, 0, 0, vlogic]
    trim_sources = "\n".join(
        f"Vtrim{bit} trim{bit}_src 0 pulse({level} {level} 1 {EDGE:g} {EDGE:g} 10 20 1)\n"
        f"Rtrim{bit} trim{bit}_src trim{bit} {SOURCE_RESISTANCE:g}" for bit, level in enumerate(levels))
    common = dict(label=f"seed {seed}", header=header, netlist=netlist, vdd=vdd, vlogic=vlogic,
                  vtarget=vtarget, resistance=f"{SOURCE_RESISTANCE:g}")
    comparator_deck = run_dir / "comparator.sp"
    comparator_deck.write_text(COMPARATOR_DECK.format(**common))
    deck = run_dir / "trim.sp"
    deck.write_text(DECK.format(top=top, vref=vref, sel=vlogic if vtarget == 1.8 else 0,
                                trim_sources=trim_sources, iload=iload, esr=esr, **common))

    spice = SpiceSession(run_dir / "trim.log")
    try:
        spice.command("set num_threads=1")

        # find this sample's comparator offset
        spice.command(f"source {comparator_deck}")
        offset = Comparator(spice, vlogic, vtarget).offset()
        print(f"trim: comparator flips {offset * 1e3:+.3f} mV above the target", flush=True)
        spice.command("remcirc")

        # measure the untrimmed output
        spice.command(f"source {deck}")
        spice.command("save vout")
        regulator = Regulator(spice, vlogic)
        vout_before = regulator.output(16)
        print(f"trim: code 16 gives {vout_before:.5f} V", flush=True)

        # step the SAR, one settled point per bit
        sar = SarTrim()
        sar.falling_edge(True, False)
        while not sar.done:
            code = sar.trim
            vout = vout_before if code == 16 else regulator.output(code)
            above = vout - vtarget > offset
            print(f"trim: code {code:2d} gives {vout:.5f} V, {'above' if above else 'below'}", flush=True)
            sar.falling_edge(True, above)
        vout_after = regulator.output(sar.trim)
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
