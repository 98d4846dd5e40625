"""Figures read from the OpenROAD flow's reports."""

from pathlib import Path

import pytest

from mast_quiet.flow_reports import derate_pct, route_violations, worst_slack
from mast_quiet.measure import MeasurementError

CASES = Path(__file__).parent / "cases"


# hold is the worse at slow, setup at fast
def test_worst_slack_takes_the_smaller_of_setup_and_hold():
    assert worst_slack(CASES / "corner_slack.rpt", "slow") == pytest.approx(0.25)
    assert worst_slack(CASES / "corner_slack.rpt", "fast") == pytest.approx(-0.03)


@pytest.mark.parametrize("case", ["corner_slack_garbled.rpt", "corner_slack_no_hold.rpt", "missing.rpt"])
def test_worst_slack_refuses_a_bad_report(case):
    with pytest.raises(MeasurementError):
        worst_slack(CASES / case, "slow")


def test_worst_slack_refuses_an_absent_corner():
    with pytest.raises(MeasurementError):
        worst_slack(CASES / "corner_slack.rpt", "typical")


@pytest.mark.parametrize("case, expected", [("derate_merged.sdc", 5.0), ("derate_split.sdc", 3.0)])
def test_derate_is_the_smallest_margin(case, expected):
    assert derate_pct(CASES / case) == pytest.approx(expected)


@pytest.mark.parametrize("case", ["derate_no_late.sdc", "derate_garbled.sdc", "missing.sdc"])
def test_derate_refuses_a_bad_sdc(case):
    with pytest.raises(MeasurementError):
        derate_pct(CASES / case)


def test_route_violations_counts_the_last_pass():
    assert route_violations(CASES / "route_drc_two.rpt", CASES / "route_log_two.log") == 2
    assert route_violations(CASES / "route_drc_none.rpt", CASES / "route_log_none.log") == 0


@pytest.mark.parametrize("report, log", [
    ("route_drc_none.rpt", "route_log_two.log"),
    ("route_drc_two.rpt", "route_log_none.log"),
    ("route_drc_none.rpt", "corner_slack.rpt"),
    ("missing.rpt", "route_log_none.log"),
])
def test_route_violations_refuses_disagreement_or_a_missing_count(report, log):
    with pytest.raises(MeasurementError):
        route_violations(CASES / report, CASES / log)
