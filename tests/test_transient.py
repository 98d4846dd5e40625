"""Tests of the settling and window measurements."""

import math
import shutil
import subprocess
from pathlib import Path

import pytest

from mast_quiet.measure import MeasurementError
from mast_quiet.transient import load_traces, settling_time, window_mean

CASES = Path(__file__).parent / "cases"


def simulate(case, folder):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is needed for the transient tests"
    result = subprocess.run([ngspice, "-b", str(CASES / f"{case}.cir")], cwd=folder, capture_output=True,
                            text=True, timeout=120)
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
