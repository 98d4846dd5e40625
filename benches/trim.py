#!/usr/bin/env python3
"""Trim search on settled points of the whole regulator."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT / "python"))

from mast_quiet.sar import RESET_CODE, search  # noqa: E402
from mast_quiet.spice_session import SpiceError, SpiceSession  # noqa: E402

OFFSET_RANGE = 12e-3
OFFSET_STEPS = 9
SOURCE_RESISTANCE = 1e3

# power-up, input first, then the logic rail; used where the first point near regulation fails
RAMP = 20e-6
LOGIC_ON = 30e-6
LOGIC_UP = 40e-6
POWER_UP = 60e-6

# short steps while the supplies ramp, where longer ones stall in the latches
FINE_STEP = 20e-9
FINE_WINDOWS = [(0.0, RAMP + 2e-6), (LOGIC_ON, LOGIC_UP + 2e-6)]

# code steps: code 16 first, then each code that the SAR visits for 40 us
# The first point holds a few nodes near regulation and then frees them, and after a power-up VFB
# still sits 2.5 mV below its settled level at 100 us, so code 16 is held longer and judged over a
# longer window. An eight-code jump settled to 0.1 mV in 26 us before the divider had its capacitors.
FIRST_STEP = 150e-6
FIRST_STEP_AFTER_POWER_UP = 200e-6
FIRST_SETTLE_WINDOW = 20e-6
STEP = 40e-6
STEPS = 8
# Each code edge starts 1 us after the previous step's end, so the transient pauses between the two.
GAP = 1e-6
# Edges as fast as the logic's cells give them; 100 ns edges stalled the transient in the level shifters.
EDGE = 1e-9
SETTLE_WINDOW = 5e-6
SETTLE_TOLERANCE = 0.1e-3
# VFB must end within 12 mV of VREF. The OTA's offset with mismatch reaches 6.6 mV, and the trim
# corrects it, so the check only refuses the second state, 3% (18 mV) high.
REGULATION_TOLERANCE = 12e-3

DECK = """* Trim search, {label}
.include {header}
.include {netlist}
{top}

* supplies, bias and reference
{supplies}
Rref vref_src vref {resistance}
Vtarget vtarget_src 0 dc {vtarget}
Rtarget vtarget_src vtarget {resistance}

* logic inputs through a driver's resistance, clock stopped
{select}
Rsel sel_src sel18 {resistance}
{trim_sources}
Vclk clk_src 0 dc 0
Rclk clk_src cmp_clk {resistance}
Ccmp cmp_out 0 20f

{start}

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
            raise SystemExit(f"{Path(sys.argv[0]).stem}: SIGNOFF_{name} is not set")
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


def ramp(level, on, up):
    return f"pwl(0 0 {on:g} 0 {up:g} {level:g})"


def bit_level(code, bit, vlogic):
    return vlogic if code >> bit & 1 else 0.0


def step_ends(from_op):
    """End time of each code step, where VOUT is read."""
    first = FIRST_STEP if from_op else POWER_UP + FIRST_STEP_AFTER_POWER_UP
    return [first + index * STEP for index in range(STEPS)]


def trim_wave(codes, bit, vlogic, from_op):
    """PWL of one trim input that holds codes[k] in step k, with its edges at fixed times."""
    ends = step_ends(from_op)
    levels = [bit_level(code, bit, vlogic) for code in codes]
    points = [(0.0, levels[0])] if from_op else [(0.0, 0.0), (LOGIC_ON, 0.0), (LOGIC_UP, levels[0])]
    for index in range(1, STEPS):
        edge = ends[index - 1] + GAP
        points += [(edge, levels[index - 1]), (edge + EDGE, levels[index])]
    return " ".join(f"{time:.9g} {level:g}" for time, level in points)


def trim_sources(vlogic, from_op):
    """Trim inputs held at code 16; the transient alters their later levels as the SAR decides."""
    lines = []
    for bit in range(5):
        lines.append(f"Vtrim{bit} trim{bit}_src 0 pwl({trim_wave([RESET_CODE] * STEPS, bit, vlogic, from_op)})")
        lines.append(f"Rtrim{bit} trim{bit}_src trim{bit} {SOURCE_RESISTANCE:g}")
    return "\n".join(lines)


def write_deck(path, from_op, vdd, vlogic, vref, vtarget, **fields):
    """The whole regulator, started from an operating point near regulation or powered up from zero."""
    sel = vlogic if vtarget == 1.8 else 0
    if from_op:
        supplies = (f"Vin vin_src 0 {vdd}\nRin vin_src vin 50m\nVlogic vlogic 0 {vlogic}\n"
                    f"Ibias vin ibias 5u\nVref vref_src 0 {vref:.9f}")
        select = f"Vsel sel_src 0 dc {sel}"
        # .ic without uic holds these nodes while ngspice solves the transient's first point, then frees
        # them, so Newton's search does not start from the regulating state's neighbourhood alone: as
        # node sets, 5 of 60 samples found no first point on the shielded core's extraction.
        start = ("* held near regulation for the first point, with the comparator's latch reset\n"
                 f".ic v(vout)={vtarget} v(xldo.e)={vdd - 1.6:g} v(xldo.xcore.g)={vdd - 0.85:g}\n"
                 f".ic v(xldo.vfb)={vref:.6f} v(xldo.vcl)={min(vdd - 0.05, 2.73):g} v(xldo.xcompare.q)=0 "
                 f"v(xldo.xcompare.qb)={vdd - 0.1:g} v(xldo.xcore.tsw)=0")
    else:
        supplies = (f"Vin vin_src 0 {ramp(vdd, 0, RAMP)}\nRin vin_src vin 50m\n"
                    f"Vlogic vlogic 0 {ramp(vlogic, LOGIC_ON, LOGIC_UP)}\n"
                    f"Ibias vin ibias {ramp(5e-6, 0, RAMP)}\nVref vref_src 0 {ramp(vref, 0, RAMP)}")
        select = f"Vsel sel_src 0 {ramp(sel, LOGIC_ON, LOGIC_UP)}"
        times = []
        for first, last in FINE_WINDOWS:
            times += [first + k * FINE_STEP for k in range(int(round((last - first) / FINE_STEP)) + 1)]
        corners = " ".join(f"{time:.9g} 0" for time in sorted(set(times)))
        start = f"* breakpoints every 20 ns while the supplies ramp\nVfine fine 0 pwl({corners})\nRfine fine 0 1k"
    path.write_text(DECK.format(supplies=supplies, select=select, start=start, vlogic=vlogic,
                                vtarget=vtarget, trim_sources=trim_sources(vlogic, from_op), **fields))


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


class Steps:
    """One transient that holds each code the SAR asks for, pausing at the end of each step."""

    def __init__(self, spice, vlogic, vref, from_op, max_step):
        self.spice = spice
        self.max_step = max_step
        self.vlogic = vlogic
        self.vref = vref
        self.from_op = from_op
        self.ends = step_ends(from_op)
        self.codes = []
        self.outputs = {}

    def __getitem__(self, code):
        if code not in self.outputs:
            self.outputs[code] = self.settle(code)
        return self.outputs[code]

    def settle(self, code):
        index = len(self.codes)
        if index >= STEPS:
            raise SpiceError(f"more than {STEPS} code steps")
        self.codes.append(code)
        end = self.ends[index]

        # start at code 16, or set the next edge's level and resume
        # The edges keep their times, so the transient's breakpoints still fall on them.
        if index == 0:
            if code != RESET_CODE:
                raise SpiceError(f"the first step must be code {RESET_CODE}")
            self.spice.command("save vout xldo.vfb")
            self.spice.command("delete all")
            self.spice.command(f"stop when time > {end:.9g}")
            self.spice.command(f"tran 0.1u {self.ends[-1]:.9g} 0 {self.max_step:g}")
        else:
            codes = self.codes + [code] * (STEPS - len(self.codes))
            for bit in range(5):
                self.spice.command(f"alter @vtrim{bit}[pwl] = [ {trim_wave(codes, bit, self.vlogic, self.from_op)} ]")
            self.spice.command("delete all")
            self.spice.command(f"stop when time > {end:.9g}")
            self.spice.command("resume")

        # read the step's end and check that it has settled and regulates
        time = np.array(self.spice.vector("time"))
        vout = np.array(self.spice.vector("vout"))
        vfb = np.array(self.spice.vector("xldo.vfb"))
        if time[-1] < end:
            raise SpiceError(f"code {code}: transient stopped at {time[-1]:.4e} s")
        span = FIRST_SETTLE_WINDOW if index == 0 else SETTLE_WINDOW
        window = vout[(time >= end - span) & (time <= end)]
        if len(window) < 2 or window.max() - window.min() > SETTLE_TOLERANCE:
            raise SpiceError(f"code {code} did not settle to {SETTLE_TOLERANCE * 1e3:g} mV")
        output = float(np.interp(end, time, vout))
        feedback = float(np.interp(end, time, vfb))
        if abs(feedback - self.vref) > REGULATION_TOLERANCE:
            raise SpiceError(f"code {code}: VFB {feedback:.4f} V against VREF {self.vref:.4f} V, not regulating")
        print(f"trim: code {code:2d} settled at {output:.5f} V, VFB {1e3 * (feedback - self.vref):+.2f} mV "
              f"from VREF", flush=True)
        return output


def main():
    parser = argparse.ArgumentParser(description="Trim search on settled points of the whole regulator")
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
    # take the core from the listed cells, extracted or schematic as signoff gives it
    if not re.search(r"(?im)^\.subckt\s+ldo_core\s", Path(netlist).read_text()):
        raise SystemExit(f"trim: {netlist} holds no ldo_core; list it in the bench's cells")
    tops = [ROOT / name for name in args.top or ["circuits/ldo_top.sp"]]
    for top in tops:
        if not top.is_file():
            raise SystemExit(f"trim: {top} is missing")
    top = "\n".join(f".include {name}" for name in tops)
    vref = reference_voltage(seed)
    print(f"trim: seed {seed}, VREF {vref:.5f} V, {vtarget} V range, {iload * 1e3:g} mA", flush=True)

    # write the decks
    fields = dict(label=f"seed {seed}", header=header, netlist=netlist, resistance=f"{SOURCE_RESISTANCE:g}")
    comparator_deck = run_dir / "comparator.sp"
    comparator_deck.write_text(COMPARATOR_DECK.format(vdd=vdd, vlogic=vlogic, vtarget=vtarget, **fields))
    decks = [(True, run_dir / "trim_op.sp"), (False, run_dir / "trim_powerup.sp")]
    for from_op, path in decks:
        write_deck(path, from_op, vdd, vlogic, vref, vtarget, top=top, iload=iload, esr=esr, **fields)

    spice = SpiceSession(run_dir / "trim.log")
    try:
        spice.command("set num_threads=1")

        # find this sample's comparator offset
        spice.command(f"source {comparator_deck}")
        offset = Comparator(spice, vlogic, vtarget).offset()
        print(f"trim: comparator flips {offset * 1e3:+.3f} mV above the target", flush=True)
        spice.command("remcirc")

        # step the SAR on settled outputs, powering up from zero where the operating point fails
        # A power-up that stalls is tried once more with shorter steps.
        attempts = [(True, decks[0][1], 0.5e-6), (False, decks[1][1], 0.5e-6), (False, decks[1][1], 0.2e-6)]
        for number, (from_op, path, max_step) in enumerate(attempts):
            spice.command(f"source {path}")
            steps = Steps(spice, vlogic, vref, from_op, max_step)

            def above(code):
                return steps[code] - vtarget > offset

            try:
                vout_before = steps[RESET_CODE]
                trim_code, tried = search(above)
                vout_after = steps[trim_code]
                break
            except SpiceError as error:
                if number == len(attempts) - 1:
                    raise
                following = attempts[number + 1]
                print(f"trim: {quiet(error)}, next a power-up from zero with {following[2] * 1e6:g} us steps",
                      flush=True)
                spice.command("remcirc")
    except SpiceError as error:
        print(f"trim: simulation failed, {quiet(error)}", flush=True)
        return 1
    finally:
        spice.close()
    for code in tried:
        print(f"trim: code {code:2d} gives {steps[code]:.5f} V, {'above' if above(code) else 'below'}", flush=True)

    # report
    print(f"err_before_pct = {100 * (vout_before - vtarget) / vtarget:.4f}")
    print(f"err_after_pct = {100 * (vout_after - vtarget) / vtarget:.4f}")
    print(f"trim_code = {trim_code}")
    print(f"offset_mv = {offset * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
