#!/usr/bin/env python3
"""Overshoot and ringing of a small-step response."""

import math
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

# damping of a two-pole loop with 45 degrees of phase margin, and its lobe ratio
DAMPING_45DEG = 32 ** -0.25
LOBE_RATIO_45DEG = math.exp(-math.pi * DAMPING_45DEG / math.sqrt(1 - DAMPING_45DEG ** 2))


class StepError(Exception):
    """The waveform cannot give the figure asked for."""


@dataclass
class Step:
    first_v: float
    overshoot_pct: float
    ring_pct: float
    lobes_v: list = field(default_factory=list)


def load_wave(path):
    """Read time and one value from a wrdata file, two columns or more."""
    path = Path(path)
    if not path.is_file():
        raise StepError(f"{path}: no such data file (did the transient run write it?)")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise StepError(f"{path}: {error}") from None
    if data.shape[1] < 2 or data.shape[0] < 10:
        raise StepError(f"{path}: expected time and value columns, got shape {data.shape}")
    if not np.all(np.isfinite(data[:, :2])):
        raise StepError(f"{path}: NaN or infinite values")
    return data[:, 0], data[:, 1]


def step_response(time, value, step_time, floor_share=0.01):
    """Lobes of the response about its final value after a step at step_time.

    The response after the step is cut at each crossing of the final value, and each piece's
    largest deviation is a lobe. For a pure damped sinusoid every lobe is
    exp(-pi zeta / sqrt(1 - zeta^2)) times the one before, whatever its phase at the step.
    Overshoot is the second lobe against the first, ringing the third against the second. A lobe
    under floor_share of the first ends the count, so that numerical noise about the final value
    is not read as ringing.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if np.any(np.diff(time) < 0):
        raise StepError("time must not decrease")
    span = time[-1] - step_time
    if not time[0] < step_time < time[-1]:
        raise StepError(f"the step at {step_time:g} s lies outside the run, {time[0]:g} to {time[-1]:g} s")

    # final value, and a check that the run has settled
    tail = time >= time[-1] - 0.1 * span
    final = float(np.mean(value[tail]))
    after = time > step_time
    deviation = value[after] - final
    largest = float(np.max(np.abs(deviation)))
    if largest == 0.0:
        raise StepError("no response to the step")
    drift = float(np.ptp(value[tail]))
    if drift > floor_share * largest:
        raise StepError(f"not settled: {drift:.3g} V of drift at the end against {largest:.3g} V of response")

    # lobes between crossings of the final value
    # A first piece that only falls away from the level before the step is no lobe, because its
    # largest deviation is the old level and not an extremum of the response. It stands as the
    # first lobe only where nothing follows it, in a response that never crosses its final value.
    sign = np.sign(deviation)
    edges = np.nonzero(sign[:-1] * sign[1:] < 0)[0] + 1
    pieces = [piece for piece in np.split(deviation, edges) if len(piece)]
    lobes = [float(np.max(np.abs(piece))) for piece in pieces]
    if len(lobes) > 1 and int(np.argmax(np.abs(pieces[0]))) == 0 and lobes[1] >= floor_share * largest:
        lobes = lobes[1:]
    kept = lobes[:1]
    for lobe in lobes[1:]:
        if lobe < floor_share * lobes[0]:
            break
        kept.append(lobe)
    overshoot = kept[1] / kept[0] if len(kept) > 1 else 0.0
    ring = kept[2] / kept[1] if len(kept) > 2 else 0.0
    return Step(first_v=kept[0], overshoot_pct=100 * overshoot, ring_pct=100 * ring, lobes_v=kept)


def main(arguments):
    """Arguments: DATA STEP_TIME PREFIX, e.g. vclamp_step.txt 400e-6 vcl."""
    if len(arguments) != 3:
        print("step_post: usage: step_post.py DATA STEP_TIME PREFIX", file=sys.stderr)
        return 2
    data, step_time, prefix = arguments
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        time, value = load_wave(run / data)
        step = step_response(time, value, float(step_time))
    except StepError as error:
        print(f"step_post: {error}", file=sys.stderr)
        return 1
    lobes = ", ".join(f"{lobe * 1e3:.4f}" for lobe in step.lobes_v)
    print(f"step_post: {data}: lobes {lobes} mV", file=sys.stderr)
    print(f"{prefix}_first_lobe_mv = {step.first_v * 1e3:.4f}")
    print(f"{prefix}_overshoot_pct = {step.overshoot_pct:.2f}")
    print(f"{prefix}_ring_pct = {step.ring_pct:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
