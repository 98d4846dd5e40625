"""Supply rejection and loop stability from ngspice AC data."""

import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np


class MeasurementError(Exception):
    """The data cannot give the figure asked for."""


@dataclass
class Margin:
    pm_deg: float
    peak_gain: float
    crossings_hz: list = field(default_factory=list)
    margins_deg: list = field(default_factory=list)
    gm_db: float = math.inf
    gm_bounded: bool = False


def load_wrdata(path):
    """Read a complex vector written by ngspice's wrdata: columns frequency, real, imaginary.

    Returns the frequencies in ascending order and the complex values.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such data file (did the AC run write it?)")
    rows = []
    with path.open() as handle:
        for number, line in enumerate(handle, start=1):
            text = line.strip()
            if not text or text.startswith("#"):
                continue
            fields = text.split()
            if len(fields) < 3:
                raise MeasurementError(f"{path}:{number}: expected frequency, real, imaginary, got {text!r}")
            try:
                rows.append([float(value) for value in fields[:3]])
            except ValueError:
                raise MeasurementError(f"{path}:{number}: not a number in {text!r}") from None
    if len(rows) < 2:
        raise MeasurementError(f"{path}: fewer than two frequency points")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: NaN or infinite values")
    order = np.argsort(data[:, 0])
    data = data[order]
    freq = data[:, 0]
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise MeasurementError(f"{path}: frequencies must be positive and distinct")
    return freq, data[:, 1] + 1j * data[:, 2]


def _check(freq, values):
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(values, dtype=complex)
    if freq.shape != values.shape or freq.ndim != 1 or len(freq) < 2:
        raise MeasurementError("frequency and response must be equal-length vectors of two or more points")
    order = np.argsort(freq)
    freq, values = freq[order], values[order]
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise MeasurementError("frequencies must be positive and distinct")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(values))):
        raise MeasurementError("NaN or infinite values in the response")
    if np.any(values == 0):
        raise MeasurementError("the response is exactly zero at some frequency")
    return freq, values


def gain_db_at(freq, response, at_hz):
    """Magnitude in dB at one frequency, interpolated on a log-frequency axis."""
    freq, response = _check(freq, response)
    if not freq[0] <= at_hz <= freq[-1]:
        raise MeasurementError(f"{at_hz:g} Hz lies outside the swept {freq[0]:g} to {freq[-1]:g} Hz")
    magnitude_db = 20 * np.log10(np.abs(response))
    return float(np.interp(math.log10(at_hz), np.log10(freq), magnitude_db))


def psr_db(freq, supply_gain, at_hz):
    """Supply rejection in dB (positive means rejection) from the supply gain vout/vin."""
    return -gain_db_at(freq, supply_gain, at_hz)


def phase_margin(freq, loop_gain):
    """Phase margin of a loop gain T = -v(return)/v(injected).

    With that sign convention a negative-feedback loop has T near the positive real axis where its
    gain is highest. The smallest margin over every unity-gain crossing counts. A loop that stays
    below unity gain has no crossing and is given 180 degrees, with its peak gain. A loop whose
    gain exceeds unity with the phase of positive feedback raises MeasurementError.
    """
    freq, loop_gain = _check(freq, loop_gain)
    magnitude = np.abs(loop_gain)
    peak_index = int(np.argmax(magnitude))
    peak_gain = float(magnitude[peak_index])

    # unwrap the phase from the peak, where a negative loop sits near 0 degrees
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    phase -= 360.0 * round(phase[peak_index] / 360.0)

    log_freq = np.log10(freq)
    log_magnitude = np.log10(magnitude)
    gm_db, bounded = _gain_margin(log_freq, log_magnitude, phase)
    if peak_gain <= 1.0:
        return Margin(pm_deg=180.0, peak_gain=peak_gain, gm_db=gm_db, gm_bounded=bounded)
    if abs(phase[peak_index]) > 90.0:
        raise MeasurementError(
            f"positive feedback: gain {peak_gain:.3g} at {freq[peak_index]:.4g} Hz with phase "
            f"{phase[peak_index]:.1f} degrees (check the loop's sign)")
    if magnitude[-1] >= 1.0:
        raise MeasurementError(
            f"the loop gain is still {magnitude[-1]:.3g} at the last frequency, {freq[-1]:.4g} Hz")

    # interpolate each crossing of unity gain on log frequency
    above = magnitude > 1.0
    crossings, margins = [], []
    for index in np.nonzero(above[:-1] != above[1:])[0]:
        share = log_magnitude[index] / (log_magnitude[index] - log_magnitude[index + 1])
        crossing_phase = phase[index] + share * (phase[index + 1] - phase[index])
        crossings.append(float(10 ** (log_freq[index] + share * (log_freq[index + 1] - log_freq[index]))))
        margins.append(float(180.0 - abs(crossing_phase)))
    return Margin(pm_deg=min(margins), peak_gain=peak_gain, crossings_hz=crossings, margins_deg=margins,
                  gm_db=gm_db, gm_bounded=bounded)


def _gain_margin(log_freq, log_magnitude, phase):
    """Smallest attenuation where the phase lag reaches 180 degrees.

    Where it never does within the sweep, the attenuation at the last frequency is returned as a
    lower bound, flagged True, because it holds only while the gain keeps falling past the sweep.
    """
    beyond = np.abs(phase) >= 180.0
    margins = []
    for index in np.nonzero(beyond[:-1] != beyond[1:])[0]:
        share = (180.0 - abs(phase[index])) / (abs(phase[index + 1]) - abs(phase[index]))
        crossing = log_magnitude[index] + share * (log_magnitude[index + 1] - log_magnitude[index])
        margins.append(float(-20.0 * crossing))
    if beyond[0]:
        margins.append(float(-20.0 * log_magnitude[0]))
    if margins:
        return min(margins), False
    return float(-20.0 * log_magnitude[-1]), True
