"""Tests of the datasheet plot script's readers."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
from plot_datasheet import printed_figures, trim_errors  # noqa: E402
from mast_quiet.measure import MeasurementError  # noqa: E402


def write_trim_run(spec, name, text):
    folder = spec / "trim" / name
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


def test_trim_errors_take_the_last_print_and_leave_out_voided_runs(tmp_path):
    # two counted runs, one printing its figures twice, and one that signoff voids
    write_trim_run(tmp_path, "typical_vrange_1.2_sample_1",
                   "err_before_pct = 9.0\nerr_after_pct = 9.0\nerr_before_pct = 2.5\nerr_after_pct = -0.25\n")
    write_trim_run(tmp_path, "typical_vrange_1.8_sample_1", "err_before_pct = -3.0\nerr_after_pct = 0.125\n")
    write_trim_run(tmp_path, "typical_vrange_1.8_sample_2",
                   "trim: 'tran' failed: timestep too small\nerr_before_pct = 1.0\nerr_after_pct = 0.5\n")
    before, after, voided = trim_errors(tmp_path)
    print(f"before {before}, after {after}, voided {voided}")
    assert sorted(before) == [-3.0, 2.5]
    assert sorted(after) == [-0.25, 0.125]
    assert voided == ["typical_vrange_1.8_sample_2"]


def test_trim_errors_fail_without_runs_or_figures(tmp_path):
    with pytest.raises(MeasurementError):
        trim_errors(tmp_path)
    write_trim_run(tmp_path, "typical_sample_1", "err_before_pct = 1.0\n")
    with pytest.raises(MeasurementError):
        trim_errors(tmp_path)


def write_run_log(bench, name, text):
    folder = bench / name
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(text)


def test_printed_figures_take_the_last_value_and_mark_missing_ones(tmp_path):
    write_run_log(tmp_path, "slow_iload_0.01_temp_-40_vrange_1.8", "dropout_mv = 999\nvin_low = 1.9\ndropout_mv = 185.5\n")
    write_run_log(tmp_path, "slow_iload_0.001_temp_-40_vrange_1.8", "vin_low = 1.76\ndropout: output not regulated\n")
    write_run_log(tmp_path, "slow_iload_0.02_temp_125_vrange_1.8", "dropout_mv = 121.7\n")
    figures = printed_figures(tmp_path, "dropout_mv")
    print(figures)
    assert figures == {"slow_iload_0.001_temp_-40_vrange_1.8": None,
                       "slow_iload_0.01_temp_-40_vrange_1.8": 185.5,
                       "slow_iload_0.02_temp_125_vrange_1.8": 121.7}


def test_printed_figures_fail_without_runs_or_logs(tmp_path):
    with pytest.raises(MeasurementError):
        printed_figures(tmp_path, "dropout_mv")
    (tmp_path / "slow_iload_0.02_temp_125_vrange_1.8").mkdir()
    with pytest.raises(MeasurementError):
        printed_figures(tmp_path, "dropout_mv")
