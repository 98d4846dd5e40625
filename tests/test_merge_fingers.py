"""merge_fingers on the small netlists in tests/cases."""

import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "layout" / "merge_fingers.py"

spec = importlib.util.spec_from_file_location("merge_fingers", SCRIPT)
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)


def cards(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line[:1] in "XCR"}


def values(words):
    return {key: value for key, _, value in (word.partition("=") for word in words if "=" in word)}


@pytest.fixture(scope="module")
def merged():
    text, tally = merge_fingers.merge((CASES / "merge_fingers.spice").read_text())
    print(f"merged: {tally}")
    return cards(text), tally


def test_parallel_fingers_merge(merged):
    found, tally = merged
    assert "X1" not in found
    assert found["X0"][1:6] == ["OUT", "G", "IN", "IN", "sg13_hv_pmos"]
    sizes = values(found["X0"])
    assert sizes["m"] == "2" and sizes["w"] == "11u" and sizes["l"] == "0.5u"


def test_turned_finger_keeps_its_junctions(merged):
    # X1 lists OUT as its source, so its as and ps belong to the drain of the merged device.
    sizes = values(merged[0]["X0"])
    assert float(sizes["ad"]) == pytest.approx(2e-12)
    assert float(sizes["as"]) == pytest.approx(3e-12)
    assert float(sizes["pd"]) == pytest.approx(10e-6)
    assert float(sizes["ps"]) == pytest.approx(12e-6)


def test_series_devices_stay_apart(merged):
    found, tally = merged
    assert found["X2"][1:5] == ["MID", "G", "OUT", "VSS"]
    assert found["X3"][1:5] == ["MID", "G", "VSS", "VSS"]
    assert "m" not in values(found["X2"]) and "m" not in values(found["X3"])
    assert tally["devices_in"] == 5 and tally["devices_out"] == 4


def test_capacitors_lumped_by_net_pair(merged):
    found, tally = merged
    assert "C1" not in found
    assert sorted(found["C0"][1:3]) == ["OUT", "VSS"]
    assert float(found["C0"][3]) == pytest.approx(5e-15)
    assert float(found["C2"][3]) == pytest.approx(1.5e-15)
    assert tally["capacitors_out"] == 2
    assert "Rfloat0" in found and "X4" in found


def test_garbled_line_fails(tmp_path):
    target = tmp_path / "merged.spice"
    run = subprocess.run([sys.executable, SCRIPT, CASES / "merge_fingers_garbled.spice", target],
                         capture_output=True, text=True)
    print(run.stdout, run.stderr)
    assert run.returncode != 0
    assert "line 4" in run.stderr and "no key=value" in run.stderr
    assert not target.exists()


def test_script_writes_merged_netlist(tmp_path):
    target = tmp_path / "merged.spice"
    run = subprocess.run([sys.executable, SCRIPT, CASES / "merge_fingers.spice", target],
                         capture_output=True, text=True, check=True)
    print(run.stdout)
    assert "5 devices to 4" in run.stdout
    assert target.read_text().startswith("* tiny, extracted by Magic, parallel devices merged")
