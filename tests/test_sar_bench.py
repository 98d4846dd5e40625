"""Counts that the SAR's logic benches report."""

import importlib.util
import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

from mast_quiet.measure import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("sar_bench", ROOT / "benches" / "sar_bench.py")
sar_bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(sar_bench)

TESTS = ["first", "second", "third"]


def write_counts(folder, counts):
    path = folder / "counts.json"
    path.write_text(json.dumps(counts))
    return path


def test_mismatches_add_up(tmp_path):
    path = write_counts(tmp_path, {"first": 1, "second": 0, "third": 4})
    assert sar_bench.mismatches(path, TESTS) == 5


@pytest.mark.parametrize("counts", [
    {"first": 1, "second": 0},
    {"first": 1, "second": -1, "third": 0},
    {"first": True, "second": 0, "third": 0},
    {"first": "2", "second": 0, "third": 0},
])
def test_mismatches_refuse_a_missing_or_bad_count(tmp_path, counts):
    with pytest.raises(MeasurementError):
        sar_bench.mismatches(write_counts(tmp_path, counts), TESTS)


def test_mismatches_refuse_a_garbled_or_missing_file(tmp_path):
    (tmp_path / "counts.json").write_text('{"first": 1,')
    with pytest.raises(MeasurementError):
        sar_bench.mismatches(tmp_path / "counts.json", TESTS)
    with pytest.raises(MeasurementError):
        sar_bench.mismatches(tmp_path / "none.json", TESTS)


def test_unknown_outputs_read_from_a_finished_run():
    log = "samples = 900\nunknown_outputs = 7\nreset test finished\n"
    assert sar_bench.unknown_outputs(log) == 7


@pytest.mark.parametrize("log", [
    "unknown_outputs = 0\n",
    "unknown_outputs = x\nreset test finished\n",
    "unknown_outputs = 0\nunknown_outputs = 3\nreset test finished\n",
    "",
])
def test_unknown_outputs_refuse_an_unfinished_or_garbled_run(log):
    with pytest.raises(MeasurementError):
        sar_bench.unknown_outputs(log)


# the whole bench takes a few seconds in Icarus
def test_bench_runs_clean_on_the_rtl(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "sar_bench.py")], cwd=ROOT,
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "failures = 0" in result.stdout.splitlines()
    assert "unknown_outputs = 0" in result.stdout.splitlines()
