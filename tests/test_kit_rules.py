"""kit_rules on the layouts that tests/cases/make_kit_rule_cases.py writes into tests/cases/kit_rules."""

import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "kit_rules"

# this Python if it has klayout (the venv, from requirements.txt), else the EDA one
PYTHON = sys.executable if importlib.util.find_spec("klayout") else os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")

FIGURES = (
    "lu_b_violations",
    "m1_wide_space_violations",
    "mx_wide_space_violations",
    "m1_very_wide_space_violations",
    "mx_very_wide_space_violations",
    "tm2_wide_space_violations",
)

# case: the figures that are not zero
EXPECTED = {
    "lu_b_pass": {},
    "lu_b_inside": {},
    "lu_b_outside": {"lu_b_violations": 1},
    "lu_b_strip": {"lu_b_violations": 1},
    "lu_b_diagonal_inside": {},
    "lu_b_diagonal_outside": {"lu_b_violations": 1},
    "lu_b_off_axis": {"lu_b_violations": 1},
    "lu_b_nwell": {"lu_b_violations": 1},
    "lu_b_no_tie": {"lu_b_violations": 2},
    "m1_wide_pass": {},
    "m1_wide_inside": {},
    "m1_wide_outside": {"m1_wide_space_violations": 1},
    "m1_wide_edges": {"m1_wide_space_violations": 3},
    "m1_wide_partial": {"m1_wide_space_violations": 1},
    "mx_wide_pass": {},
    "mx_wide_inside": {},
    "mx_wide_outside": {"mx_wide_space_violations": 4},
    "mx_wide_edges": {"mx_wide_space_violations": 1},
    "m1_very_wide_pass": {},
    "m1_very_wide_inside": {},
    "m1_very_wide_outside": {"m1_very_wide_space_violations": 1},
    "mx_very_wide_pass": {},
    "mx_very_wide_inside": {},
    "mx_very_wide_outside": {"mx_very_wide_space_violations": 1},
    "mx_very_wide_edges": {"mx_very_wide_space_violations": 2},
    "tm2_wide_pass": {},
    "tm2_wide_inside": {},
    "tm2_wide_outside": {"tm2_wide_space_violations": 1},
    "tm2_wide_edges": {"tm2_wide_space_violations": 1},
}

FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


@pytest.fixture(scope="module", autouse=True)
def layouts():
    # write the cases afresh, because GDS files are never committed
    print("writing the kit-rule layouts", file=sys.stderr)
    for stale in CASES.glob("*.gds"):
        stale.unlink()
    result = subprocess.run(
        [PYTHON, str(ROOT / "tests" / "cases" / "make_kit_rule_cases.py")],
        capture_output=True,
        text=True,
    )
    assert result.returncode == 0, result.stderr


def run(*args):
    env = dict(os.environ, PYTHONPATH=str(ROOT / "python"))
    return subprocess.run(
        [PYTHON, "-m", "mast_quiet.kit_rules", *map(str, args)],
        cwd=ROOT,
        env=env,
        capture_output=True,
        text=True,
    )


def figures(stdout):
    found = {}
    for line in stdout.splitlines():
        match = FIGURE_LINE.match(line)
        assert match, f"not a figure line: {line!r}"
        found[match.group(1)] = int(match.group(2))
    return found


def looks_like_figure(text):
    return any(re.search(r"\w\s*=\s*[-+]?\d", line) for line in text.splitlines())


@pytest.mark.parametrize("case", sorted(EXPECTED))
def test_counts(case):
    result = run(CASES / f"{case}.gds")
    assert result.returncode == 0, result.stderr
    assert result.stderr.strip(), "no progress on stderr"
    assert figures(result.stdout) == {name: EXPECTED[case].get(name, 0) for name in FIGURES}


def test_cell_option_picks_one_of_two_tops():
    result = run(CASES / "two_tops.gds", "--cell", "TOP")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {name: 0 for name in FIGURES}


@pytest.mark.parametrize(
    "args, says",
    [
        ((CASES / "missing.gds",), "no such file"),
        ((CASES / "garbled.gds",), "not a GDS"),
        ((CASES / "truncated.gds",), "cannot read"),
        ((CASES / "no_cell.gds",), "no top cell"),
        ((CASES / "no_activ.gds",), "no Activ"),
        ((CASES / "two_tops.gds",), "top cells"),
        ((CASES / "two_tops.gds", "--cell", "NOPE"), "no cell named"),
    ],
)
def test_errors_print_no_figure(args, says):
    result = run(*args)
    assert result.returncode != 0
    assert result.stdout.strip() == ""
    assert says in result.stderr
    assert not looks_like_figure(result.stderr)


def test_cases_are_all_tested():
    written = {path.stem for path in CASES.glob("*.gds")}
    errors = {"garbled", "truncated", "no_cell", "no_activ", "two_tops"}
    assert written == set(EXPECTED) | errors


def test_netlist_defining_the_cell_passes(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n.SUBCKT top a b\nr1 a b 1k\n.ends\n")
    result = run(CASES / "m1_wide_outside.gds", "--netlist", netlist)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["m1_wide_space_violations"] == 1


def test_netlist_without_the_cell_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n.subckt ldo_core a b\nr1 a b 1k\n.ends\n")
    result = run(CASES / "m1_wide_outside.gds", "--netlist", netlist)
    assert result.returncode != 0
    assert result.stdout.strip() == ""
    assert "defines no subcircuit TOP" in result.stderr
