"""Loop figures of the loop benches, and loops that never reach unity gain."""

import importlib.util
from pathlib import Path

import pytest

from test_measure import simulate

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("loop_post", ROOT / "benches" / "loop_post.py")
loop_post = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(loop_post)


def run_post(monkeypatch, folder, *pairs):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    return loop_post.main(list(pairs))


@pytest.mark.parametrize("figure", ["pm_vloop_deg", "pm_limit_deg", "pm_iloop_limit_deg", "pm_sink_deg",
                                    "pm_leak_deg", "pm_iloop_deg"])
def test_dead_loop_fails(tmp_path, monkeypatch, capsys, figure):
    simulate("loop_dead", tmp_path)
    status = run_post(monkeypatch, tmp_path, f"loop_dead.txt:{figure}")
    output = capsys.readouterr()
    print(f"dead loop as {figure}: exit {status}, {output.err.strip()}")
    assert status == 1
    assert output.out == ""
    assert "5.6e-05" in output.err


def test_dead_loop_gain(tmp_path):
    freq, loop = simulate("loop_dead", tmp_path)
    peak = max(abs(loop))
    print(f"dead loop: peak gain {peak:.3g}")
    assert peak == pytest.approx(5.6e-5, rel=0.01)


@pytest.mark.parametrize("figure", ["pm_vloop_deg", "pm_limit_deg", "pm_sink_deg"])
def test_loop_below_unity_fails(tmp_path, monkeypatch, capsys, figure):
    simulate("loop_below_unity", tmp_path)
    status = run_post(monkeypatch, tmp_path, f"loop_below_unity.txt:{figure}")
    output = capsys.readouterr()
    print(f"loop below unity as {figure}: exit {status}, {output.err.strip()}")
    assert status == 1
    assert "never reaches unity gain" in output.err


@pytest.mark.parametrize("loop", ["iloop", "iloop_limit"])
def test_iloop_below_unity_reads_180(tmp_path, monkeypatch, capsys, loop):
    simulate("loop_below_unity", tmp_path)
    status = run_post(monkeypatch, tmp_path, f"loop_below_unity.txt:pm_{loop}_deg")
    output = capsys.readouterr()
    print(output.out)
    assert status == 0
    assert f"pm_{loop}_deg = 180.00" in output.out
    assert f"{loop}_peak_gain = 0.2" in output.out


def test_crossing_loop_is_scored(tmp_path, monkeypatch, capsys):
    simulate("loop_two_pole", tmp_path)
    status = run_post(monkeypatch, tmp_path, "loop_two_pole.txt:pm_vloop_deg")
    output = capsys.readouterr()
    print(output.out)
    assert status == 0
    margin = float(output.out.split("pm_vloop_deg = ")[1].split()[0])
    assert 0 < margin < 180


def test_one_dead_loop_voids_every_figure(tmp_path, monkeypatch, capsys):
    simulate("loop_two_pole", tmp_path)
    simulate("loop_dead", tmp_path)
    status = run_post(monkeypatch, tmp_path, "loop_two_pole.txt:pm_iloop_deg", "loop_dead.txt:pm_vloop_deg")
    output = capsys.readouterr()
    assert status == 1
    assert output.out == ""
