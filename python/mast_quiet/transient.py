"""Settling and levels from ngspice transient data."""

import re
from pathlib import Path

import numpy as np

from .measure import MeasurementError


def written_traces(deck, data_file):
    """Names of the vectors that the deck's wrdata line writes to data_file, in their order."""
    deck = Path(deck)
    if not deck.is_file():
        raise MeasurementError(f"{deck}: no such deck")
    for line in deck.read_text().splitlines():
        words = line.split()
        if len(words) > 2 and words[0] == "wrdata" and words[1] == data_file:
            return [re.sub(r"^v\((.+)\)$", r"\1", word) for word in words[2:]]
    raise MeasurementError(f"{deck}: no wrdata line writes {data_file}")


def load_traces(path, names):
    """Read real vectors written by wrdata (time, value pairs) under the given names."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such data file (did the transient run write it?)")
    rows = []
    with path.open() as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2 * len(names):
                raise MeasurementError(f"{path}:{number}: expected {2 * len(names)} columns, got {len(fields)}")
            try:
                rows.append([float(value) for value in fields])
            except ValueError:
                raise MeasurementError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    if len(rows) < 2:
        raise MeasurementError(f"{path}: fewer than two time points")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: NaN or infinite values")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasurementError(f"{path}: time runs backwards")
    return time, {name: data[:, 2 * index + 1] for index, name in enumerate(names)}


def window_mean(time, values, start, stop):
    """Time-weighted mean over [start, stop]."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"window {start:g} to {stop:g} s lies outside the run, {time[0]:g} to {time[-1]:g} s")
    grid = np.linspace(start, stop, 2001)
    return float(np.mean(np.interp(grid, time, values)))


def settling_time(time, values, step_at, final, band):
    """Time from step_at until values last leave final ± band·|final|, and stay inside to the end."""
    if not time[0] <= step_at < time[-1]:
        raise MeasurementError(f"the step at {step_at:g} s lies outside the run")
    after = time >= step_at
    outside = np.abs(values[after] - final) > band * abs(final)
    if not np.any(outside):
        return 0.0
    last = int(np.nonzero(outside)[0][-1])
    times, levels = time[after], values[after]
    if last == len(times) - 1:
        raise MeasurementError("the output never settles into the band before the window ends")

    # interpolate where the trace enters the band for the last time
    edge = final + np.sign(levels[last] - final) * band * abs(final)
    share = (edge - levels[last]) / (levels[last + 1] - levels[last])
    return float(times[last] + share * (times[last + 1] - times[last]) - step_at)


def crossings(time, values, threshold, rising):
    """Interpolated times at which values cross threshold upward (rising) or downward."""
    above = values > threshold
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    share = (threshold - values[index]) / (values[index + 1] - values[index])
    return time[index] + share * (time[index + 1] - time[index])


def settling_margin(time, values, change, decision, band):
    """Time between the trace's last exit from its level at the decision ± band and the decision.

    The window runs from change, where a new code was applied, to decision; a trace that stays in the
    band over the whole window has the whole window as margin.
    """
    if not time[0] <= change < decision <= time[-1]:
        raise MeasurementError(f"window {change:g} to {decision:g} s lies outside the run")
    level = float(np.interp(decision, time, values))
    inside = (time > change) & (time < decision)
    times = np.concatenate(([change], time[inside], [decision]))
    levels = np.concatenate(([np.interp(change, time, values)], values[inside], [level]))
    outside = np.nonzero(np.abs(levels - level) > band)[0]
    if not len(outside):
        return decision - change

    # interpolate where the trace enters the band for the last time
    last = int(outside[-1])
    edge = level + np.sign(levels[last] - level) * band
    share = (edge - levels[last]) / (levels[last + 1] - levels[last])
    return float(decision - (times[last] + share * (times[last + 1] - times[last])))
