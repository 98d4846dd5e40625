"""Tests of the gate-stress measurement."""

from pathlib import Path

import pytest

from mast_quiet.measure import MeasurementError
from mast_quiet.stress import gate_stress

CASES = Path(__file__).parent / "cases"


@pytest.mark.parametrize("case", ["show_devices.txt", "show_devices_reversed.txt"])
def test_worst_gate_voltage(case):
    worst = gate_stress(CASES / case)
    print(f"{case}: {worst.volts:.4f} V across {worst.terminal} of {worst.device}")
    assert worst.volts == pytest.approx(3.000003, abs=1e-5)
    assert worst.terminal == "gd"
    assert worst.device == "n.x1.xms.nsg13_hv_nmo"
    assert worst.devices == 3


def test_garbled_listing_fails():
    with pytest.raises(MeasurementError, match="show_devices_garbled.txt:4: not a voltage"):
        gate_stress(CASES / "show_devices_garbled.txt")


def test_missing_listing_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such device listing"):
        gate_stress(tmp_path / "devices.txt")


def test_listing_without_mos_fails(tmp_path):
    listing = tmp_path / "devices.txt"
    listing.write_text(" Vsource: Independent voltage source\n     device vin\n        vgs ?????????\n")
    with pytest.raises(MeasurementError, match="no MOS device"):
        gate_stress(listing)
