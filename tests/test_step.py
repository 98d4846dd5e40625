"""Tests of the step-response lobes."""

import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from step_post import DAMPING_45DEG, LOBE_RATIO_45DEG, StepError, load_wave, step_response  # noqa: E402

CASES = Path(__file__).parent / "cases"
STEP_TIME = 1e-6


def lobe_ratio(damping):
    return math.exp(-math.pi * damping / math.sqrt(1 - damping ** 2))


def second_order(damping, phase=0.0, offset=0.0, amplitude=1e-3, natural_hz=1e6, span=40e-6, points=40001):
    """A settled level, then a step at STEP_TIME into a damped sinusoid about a new level."""
    time = np.linspace(0, STEP_TIME + span, points)
    after = np.clip(time - STEP_TIME, 0, None)
    omega = 2 * math.pi * natural_hz
    damped = omega * math.sqrt(1 - damping ** 2)
    ringing = amplitude * np.exp(-damping * omega * after) * np.sin(damped * after + phase)
    value = np.where(time > STEP_TIME, 1.0 + ringing, 1.0 + offset)
    return time, value


def test_45_degree_bound():
    # phase margin of the loop w^2 / (s (s + 2 zeta w)) against its closed-loop damping
    zeta = DAMPING_45DEG
    phase_margin = math.degrees(math.atan(2 * zeta / math.sqrt(math.sqrt(1 + 4 * zeta ** 4) - 2 * zeta ** 2)))
    print(f"damping {zeta:.4f} gives {phase_margin:.3f} deg and lobe ratio {LOBE_RATIO_45DEG:.4f}")
    assert phase_margin == pytest.approx(45.0, abs=1e-6)
    assert LOBE_RATIO_45DEG == pytest.approx(0.2333, abs=1e-4)


@pytest.mark.parametrize("damping", [0.2, 0.42, 0.5])
@pytest.mark.parametrize("phase", [0.0, 0.7, 2.0])
def test_lobe_ratios_of_a_damped_sinusoid(damping, phase):
    time, value = second_order(damping, phase=phase)
    step = step_response(time, value, STEP_TIME)
    expected = 100 * lobe_ratio(damping)
    print(f"damping {damping}, phase {phase}: overshoot {step.overshoot_pct:.3f}%, "
          f"ringing {step.ring_pct:.3f}%, exact {expected:.3f}%")
    assert step.overshoot_pct == pytest.approx(expected, abs=0.2)
    assert step.ring_pct == pytest.approx(expected, abs=0.2)


def test_lobe_under_the_floor_ends_the_count():
    # at a damping of 0.65 the third lobe is 0.6% of the first
    time, value = second_order(0.65)
    step = step_response(time, value, STEP_TIME)
    assert step.overshoot_pct == pytest.approx(100 * lobe_ratio(0.65), abs=0.2)
    assert step.ring_pct == 0.0


def test_level_before_the_step_is_no_lobe():
    # a load step: the response leaves the old level, 3 mV above the new one, with no jump
    damping, natural_hz, phase = 0.42, 1e6, 0.2
    time = np.linspace(0, STEP_TIME + 40e-6, 40001)
    after = np.clip(time - STEP_TIME, 0, None)
    omega = 2 * math.pi * natural_hz
    damped = omega * math.sqrt(1 - damping ** 2)
    scale = 3e-3 / math.cos(phase)
    value = 1.0 + scale * np.exp(-damping * omega * after) * np.cos(damped * after + phase)
    step = step_response(time, value, STEP_TIME)
    print(f"lobes {step.lobes_v}")
    assert step.first_v < 3e-3
    assert step.overshoot_pct == pytest.approx(100 * lobe_ratio(damping), abs=0.2)
    assert step.ring_pct == pytest.approx(100 * lobe_ratio(damping), abs=0.2)


def test_overdamped_response_has_no_overshoot():
    time = np.linspace(0, 50e-6, 20001)
    value = np.where(time > STEP_TIME, 1.0 - 1e-3 * np.exp(-(time - STEP_TIME) / 2e-6), 1.0)
    step = step_response(time, value, STEP_TIME)
    assert step.overshoot_pct == 0.0
    assert step.ring_pct == 0.0


def test_unsettled_run_fails():
    time, value = second_order(0.05, span=5e-6)
    with pytest.raises(StepError, match="not settled"):
        step_response(time, value, STEP_TIME)


def test_flat_run_fails():
    time = np.linspace(0, 10e-6, 1001)
    with pytest.raises(StepError, match="no response"):
        step_response(time, np.ones_like(time), STEP_TIME)


def test_step_outside_run_fails():
    time, value = second_order(0.42)
    with pytest.raises(StepError, match="outside"):
        step_response(time, value, 1.0)


def test_missing_file_fails(tmp_path):
    with pytest.raises(StepError, match="no such data file"):
        load_wave(tmp_path / "none.txt")


def test_rlc_step_in_ngspice(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is needed for the step tests"
    result = subprocess.run([ngspice, "-b", str(CASES / "step_rlc.cir")], cwd=tmp_path, capture_output=True,
                            text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    step = step_response(*load_wave(tmp_path / "step_rlc.txt"), STEP_TIME)
    print(f"RLC at damping 0.42: overshoot {step.overshoot_pct:.3f}%, ringing {step.ring_pct:.3f}%")
    assert step.overshoot_pct == pytest.approx(100 * LOBE_RATIO_45DEG, abs=0.3)
    assert step.ring_pct == pytest.approx(100 * LOBE_RATIO_45DEG, abs=0.3)
