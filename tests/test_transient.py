"""Tests of the settling and window measurements."""

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from mast_quiet.measure import MeasurementError
from mast_quiet.transient import crossings, load_traces, settling_margin, settling_time, window_mean

CASES = Path(__file__).parent / "cases"


def simulate(case, folder):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is needed for the transient tests"
    result = subprocess.run([ngspice, "-b", str(CASES / f"{case}.cir")], cwd=folder, capture_output=True,
                            text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return load_traces(Path(folder) / f"{case}.txt", ["out", "in"])


# step time, final level, time constant, start level
@pytest.mark.parametrize("case, final, tau, start", [
    ("rc_step_up", 1.0, 1e-6, 0.0),
    ("rc_step_down", 1.0, 2e-6, 2.0),
])
def test_rc_settling(tmp_path, case, final, tau, start):
    time, traces = simulate(case, tmp_path)
    settle = settling_time(time, traces["out"], 1e-6, final, 0.01)
    expected = 1e-9 + tau * math.log(abs(start - final) / (0.01 * final))
    print(f"{case}: settles in {settle * 1e6:.3f} us, exact {expected * 1e6:.3f} us")
    assert settle == pytest.approx(expected, rel=0.01)


def test_window_mean(tmp_path):
    time, traces = simulate("rc_step_up", tmp_path)
    level = window_mean(time, traces["in"], 2e-6, 10e-6)
    assert level == pytest.approx(1.0, abs=1e-6)
    with pytest.raises(MeasurementError, match="outside the run"):
        window_mean(time, traces["in"], 2e-6, 20e-6)


def test_unsettled_trace_fails(tmp_path):
    time, traces = simulate("rc_step_up", tmp_path)
    with pytest.raises(MeasurementError, match="never settles"):
        settling_time(time, traces["out"], 1e-6, 1.5, 0.01)


def test_missing_and_garbled_traces_fail(tmp_path):
    with pytest.raises(MeasurementError, match="no such data file"):
        load_traces(tmp_path / "absent.txt", ["out"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" 0.0 0.0\n 1.0e-9 x\n")
    with pytest.raises(MeasurementError, match="garbled.txt:2: not a number"):
        load_traces(garbled, ["out"])
    with pytest.raises(MeasurementError, match="expected 4 columns"):
        load_traces(garbled, ["out", "in"])


def stepped_trace(steps, tau, period=20e-6):
    """Exponential steps applied at each falling clock edge (half period in), judged at the next rising one."""
    time = np.linspace(0, period * len(steps), 200001)
    values = np.zeros_like(time)
    level = 0.0
    for index, (step, constant) in enumerate(zip(steps, tau)):
        change = index * period + period / 2
        after = time >= change
        values[after] = level + step * (1 - np.exp(-(time[after] - change) / constant))
        level += step
    clock = np.where((time % period) < period / 2, 0.0, 1.0)
    return time, values, clock


def test_settling_margin_of_exponential_steps_up_and_down():
    time, values, clock = stepped_trace([10e-3, -40e-3], [1e-6, 2e-6])
    changes = crossings(time, clock, 0.5, rising=True)
    decisions = crossings(time, clock, 0.5, rising=False)
    assert changes[:2] == pytest.approx([10e-6, 30e-6], abs=1e-9)
    assert decisions[:2] == pytest.approx([20e-6, 40e-6], abs=1e-9)
    margins = [settling_margin(time, values, change, decision, 1e-3)
               for change, decision in zip(changes, decisions)]

    # measured from the level at the decision, which still lacks step·exp(-10 us / tau)
    for margin, step, tau in zip(margins, [10e-3, 40e-3], [1e-6, 2e-6]):
        left = step * math.exp(-10e-6 / tau)
        assert margin == pytest.approx(10e-6 - tau * math.log(step / (1e-3 + left)), rel=1e-3)


def test_settling_margin_of_a_ramp_and_of_a_still_trace():
    time = np.linspace(0, 20e-6, 20001)
    ramp = 1e3 * np.maximum(time - 5e-6, 0)
    assert settling_margin(time, ramp, 2e-6, 15e-6, 1e-3) == pytest.approx(1e-6, rel=1e-3)
    assert settling_margin(time, np.zeros_like(time), 2e-6, 15e-6, 1e-3) == pytest.approx(13e-6)


def test_settling_margin_outside_the_run_fails():
    time = np.linspace(0, 20e-6, 2001)
    with pytest.raises(MeasurementError, match="outside the run"):
        settling_margin(time, np.zeros_like(time), 15e-6, 25e-6, 1e-3)
