"""Tests of the system plot's trace reader."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
from plot_system import plot  # noqa: E402
from mast_quiet.measure import MeasurementError  # noqa: E402
from mast_quiet.transient import written_traces  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
NINE = ["vout", "done", "vlogic", "t4", "t3", "t2", "t1", "t0", "clk"]


def write_run(folder, names):
    """A 400 us run: VOUT at 1.8 V, code 21 from 300 us, DONE at 350 us, clock toggling."""
    time = np.linspace(0, 400e-6, 401)
    levels = {"vout": np.full_like(time, 1.8), "done": 1.2 * (time >= 350e-6),
              "vlogic": np.full_like(time, 1.2), "clk": 1.2 * ((time % 20e-6) >= 10e-6)}
    for bit, value in zip(["t4", "t3", "t2", "t1", "t0"], [1, 0, 1, 0, 1]):
        levels[bit] = 1.2 * value * (time >= 300e-6)
    columns = []
    for name in names:
        columns += [time, levels.get(name, np.zeros_like(time))]
    folder.mkdir(parents=True, exist_ok=True)
    np.savetxt(folder / "system.txt", np.column_stack(columns))


def write_deck(path, names):
    path.write_text("* system\n.control\nwrdata system.txt " + " ".join(f"v({name})" for name in names)
                    + "\n.endc\n.end\n")
    return path


def test_the_plot_reads_the_deck_of_the_project():
    print("system.txt columns of benches/system.sp:", written_traces(ROOT / "benches" / "system.sp", "system.txt"))
    assert written_traces(ROOT / "benches" / "system.sp", "system.txt")[:3] == ["vout", "done", "vlogic"]


def test_a_trace_beyond_the_plotted_ones_is_read_past(tmp_path):
    deck = write_deck(tmp_path / "system.sp", NINE)
    write_run(tmp_path / "run", NINE)
    plot(tmp_path / "run", tmp_path / "system.png", deck=deck)
    assert (tmp_path / "system.png").stat().st_size > 1000


def test_a_file_that_does_not_match_its_deck_fails(tmp_path):
    deck = write_deck(tmp_path / "system.sp", NINE)
    write_run(tmp_path / "run", NINE[:8])
    with pytest.raises(MeasurementError, match="expected 18 columns, got 16"):
        plot(tmp_path / "run", tmp_path / "system.png", deck=deck)


def test_a_deck_without_a_plotted_trace_or_wrdata_fails(tmp_path):
    deck = write_deck(tmp_path / "system.sp", [name for name in NINE if name != "done"])
    write_run(tmp_path / "run", NINE)
    with pytest.raises(MeasurementError, match="lacks done"):
        plot(tmp_path / "run", tmp_path / "system.png", deck=deck)
    (tmp_path / "empty.sp").write_text("* system\n.end\n")
    with pytest.raises(MeasurementError, match="no wrdata line"):
        plot(tmp_path / "run", tmp_path / "system.png", deck=tmp_path / "empty.sp")
    full = write_deck(tmp_path / "full.sp", NINE)
    with pytest.raises(MeasurementError, match="no such data file"):
        plot(tmp_path / "nowhere", tmp_path / "system.png", deck=full)
