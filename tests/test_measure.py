"""Tests of the supply-rejection and phase-margin measurements."""

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from mast_quiet.measure import MeasurementError, load_wrdata, phase_margin, psr_db

CASES = Path(__file__).parent / "cases"


def simulate(case, folder):
    """Run one AC case through ngspice and return its frequency and complex response."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is needed for the measurement tests"
    netlist = CASES / f"{case}.cir"
    result = subprocess.run([ngspice, "-b", str(netlist)], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return load_wrdata(Path(folder) / f"{case}.txt")


def exact_margin(response, low=10.0, high=1e8):
    """Margin of an analytic loop at each unity crossing, found by bisection on a dense grid."""
    grid = np.logspace(np.log10(low), np.log10(high), 20001)
    magnitude = np.abs(response(grid))
    margins = []
    for index in np.nonzero((magnitude[:-1] > 1) != (magnitude[1:] > 1))[0]:
        lower, upper = grid[index], grid[index + 1]
        for _ in range(60):
            middle = np.sqrt(lower * upper)
            if (abs(response(middle)) > 1) == (magnitude[index] > 1):
                lower = middle
            else:
                upper = middle
        margins.append(180.0 - abs(np.degrees(np.angle(response(lower)))))
    return margins


def pole(frequency, corner):
    return 1.0 / (1.0 + 1j * frequency / corner)


def high_pass(frequency, corner):
    return (1j * frequency / corner) / (1.0 + 1j * frequency / corner)


def test_rc_network_rejection(tmp_path):
    freq, gain = simulate("rc_lowpass", tmp_path)
    for at_hz in (1e4, 1e6):
        expected = 10 * np.log10(1 + (at_hz / 1e3) ** 2)
        measured = psr_db(freq, gain, at_hz)
        print(f"RC network at {at_hz:g} Hz: {measured:.3f} dB, exact {expected:.3f} dB")
        assert measured == pytest.approx(expected, abs=0.05)


def test_rejection_outside_sweep_fails(tmp_path):
    freq, gain = simulate("rc_lowpass", tmp_path)
    with pytest.raises(MeasurementError, match="outside"):
        psr_db(freq, gain, 1e9)


def test_two_pole_loop(tmp_path):
    freq, loop = simulate("loop_two_pole", tmp_path)
    [expected] = exact_margin(lambda f: 1000 * pole(f, 1e3) * pole(f, 1e6))
    margin = phase_margin(freq, loop)
    print(f"two-pole loop: {margin.pm_deg:.2f} degrees, exact {expected:.2f}")
    assert margin.pm_deg == pytest.approx(expected, abs=0.5)
    assert len(margin.crossings_hz) == 1


def test_three_pole_gain_margin(tmp_path):
    freq, loop = simulate("loop_three_pole", tmp_path)
    margin = phase_margin(freq, loop)
    expected = 20 * np.log10(8 / 4)
    print(f"three-pole loop: gain margin {margin.gm_db:.2f} dB, exact {expected:.2f}")
    assert not margin.gm_bounded
    assert margin.gm_db == pytest.approx(expected, abs=0.1)


def test_two_pole_gain_margin_is_a_bound(tmp_path):
    freq, loop = simulate("loop_two_pole", tmp_path)
    margin = phase_margin(freq, loop)
    expected = -20 * np.log10(abs(1000 * pole(1e8, 1e3) * pole(1e8, 1e6)))
    print(f"two-pole loop: gain margin at least {margin.gm_db:.2f} dB, exact bound {expected:.2f}")
    assert margin.gm_bounded
    assert margin.gm_db == pytest.approx(expected, abs=0.2)


def test_gain_margin_takes_smallest_crossing():
    log_freq = np.linspace(1, 8, 7001)
    for first, second in ((2.0, 4.0), (4.0, 2.0)):
        # phase lag swings through 180 degrees near 100 kHz and again near 1 MHz, at unequal gains
        magnitude = np.where(log_freq < 4, 10.0, np.where(log_freq < 5.75, 1 / first, 1 / second))
        phase = np.where(log_freq < 4.5, -60.0 - 240.0 * np.clip(log_freq - 4.0, 0.0, 0.5),
                         -180.0 + 15.0 * np.sin(2 * np.pi * (log_freq - 4.5)))
        margin = phase_margin(10 ** log_freq, magnitude * np.exp(1j * np.radians(phase)))
        print(f"gains 1/{first:g} and 1/{second:g}: gain margin {margin.gm_db:.2f} dB")
        assert not margin.gm_bounded
        assert margin.gm_db == pytest.approx(20 * np.log10(2.0), abs=0.01)


def test_swapped_sign_fails(tmp_path):
    freq, loop = simulate("loop_swapped", tmp_path)
    with pytest.raises(MeasurementError, match="positive feedback"):
        phase_margin(freq, loop)


def test_loop_below_unity(tmp_path):
    freq, loop = simulate("loop_below_unity", tmp_path)
    margin = phase_margin(freq, loop)
    print(f"below unity: {margin.pm_deg:.1f} degrees, peak gain {margin.peak_gain:.3f}")
    assert margin.pm_deg == 180.0
    assert margin.peak_gain == pytest.approx(0.2, rel=0.01)
    assert margin.crossings_hz == []


@pytest.mark.parametrize("case, response", [
    ("loop_band_pass_high", lambda f: 10 * high_pass(f, 1e4) * pole(f, 1e6) * pole(f, 3e6)),
    ("loop_band_pass_low", lambda f: 10 * high_pass(f, 1e4) ** 2 * pole(f, 1e6)),
])
def test_band_pass_takes_smallest_margin(tmp_path, case, response):
    freq, loop = simulate(case, tmp_path)
    expected = exact_margin(response)
    assert len(expected) == 2
    margin = phase_margin(freq, loop)
    print(f"{case}: margins {margin.margins_deg} at {margin.crossings_hz} Hz, exact {expected}")
    assert margin.margins_deg == pytest.approx(expected, abs=0.5)
    assert margin.pm_deg == pytest.approx(min(expected), abs=0.5)
    assert expected[0] != pytest.approx(expected[1], abs=5)

    # the same data given from the highest frequency down
    reverse = phase_margin(freq[::-1], loop[::-1])
    assert reverse.pm_deg == pytest.approx(margin.pm_deg, abs=1e-9)


def test_missing_input_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such data file"):
        load_wrdata(tmp_path / "absent.txt")


def test_garbled_input_fails():
    with pytest.raises(MeasurementError, match=r"garbled_loop.txt:4: not a number"):
        load_wrdata(CASES / "garbled_loop.txt")


def test_truncated_line_fails(tmp_path):
    data = tmp_path / "short.txt"
    data.write_text(" 1.0e+01  1.0 0.0\n 2.0e+01  0.5\n")
    with pytest.raises(MeasurementError, match="short.txt:2: expected frequency"):
        load_wrdata(data)
