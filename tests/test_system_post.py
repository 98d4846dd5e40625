"""Settling margins of the whole-regulator run."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from mast_quiet.measure import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("system_post", ROOT / "benches" / "system_post.py")
system_post = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(system_post)

PERIOD = 20e-6


def run(done_at, ramp_from=None):
    """Clock rising at 10 us past each period, done rising at done_at, VOUT flat or ramping 1 mV/us."""
    time = np.linspace(0, 400e-6, 400001)
    clock = np.where((time % PERIOD) >= PERIOD / 2, 1.2, 0.0)
    done = np.where(time >= done_at, 1.0, 0.0)
    vout = np.full_like(time, 1.8)
    if ramp_from is not None:
        window = (time >= ramp_from) & (time < ramp_from + 8e-6)
        vout[window] += 1e3 * (time[window] - ramp_from)
        vout[time >= ramp_from + 8e-6] += 8e-3
    return time, {"clk": clock, "done": done, "vout": vout, "vlogic": np.full_like(time, 1.2)}


def test_margins_of_the_five_decisions_before_done():
    time, traces = run(300e-6)
    margins = system_post.settling_margins(time, traces)
    assert margins == pytest.approx([10e-6] * 5, rel=1e-3)


# The code applied at 240 us ramps at 1 mV/us until 248 us and enters the 2.8 mV band 2.8 us before
# that, so its margin to the decision at 250 us is 4.8 us.
def test_a_slow_code_has_the_smallest_margin():
    time, traces = run(300e-6, ramp_from=240e-6)
    margins = system_post.settling_margins(time, traces)
    band = system_post.SETTLE_BAND
    assert margins[2] == pytest.approx(2e-6 + band / 1e3, rel=1e-3)
    assert min(margins) == margins[2]


def test_no_done_or_too_few_decisions_fail():
    time, traces = run(500e-6)
    with pytest.raises(MeasurementError, match="done never rises"):
        system_post.settling_margins(time, traces)
    time, traces = run(65e-6)
    with pytest.raises(MeasurementError, match="comparator edges"):
        system_post.settling_margins(time, traces)


def write_run(folder, time, traces):
    """Write the traces as the deck's wrdata line does, time and value for each vector."""
    names = system_post.written_traces(system_post.DECK, "system.txt")
    columns = []
    for name in names:
        columns += [time, traces.get(name, np.zeros_like(time))]
    np.savetxt(folder / "system.txt", np.column_stack(columns))


# DONE rises after only two decisions, so the margins of five cannot be computed.
def test_run_without_margins_fails(tmp_path, monkeypatch, capsys):
    time, traces = run(65e-6)
    keep = slice(None, None, 100)
    write_run(tmp_path, time[keep], {name: trace[keep] for name, trace in traces.items()})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    status = system_post.main()
    output = capsys.readouterr()
    print(f"run without margins: exit {status}, {output.err.strip()}")
    assert status == 1
    assert "settle_margin_us" not in output.out
    assert "settling margins not measured" in output.err


def test_run_with_margins_passes(tmp_path, monkeypatch, capsys):
    time, traces = run(300e-6)
    keep = slice(None, None, 100)
    write_run(tmp_path, time[keep], {name: trace[keep] for name, trace in traces.items()})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    status = system_post.main()
    output = capsys.readouterr()
    print(output.out)
    assert status == 0
    assert "settle_margin_us = 10.00" in output.out
