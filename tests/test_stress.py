"""Tests of the gate-stress measurement."""

from pathlib import Path

import numpy as np
import pytest

from mast_quiet.measure import MeasurementError
from mast_quiet.stress import Waves, gate_stress, mos_devices, read_raw, write_save_script

CASES = Path(__file__).parent / "cases"
LISTING = CASES / "stress_listing.txt"

# PWL corners of the listing's sources: time, v(g), v(d), v(s)
POINTS = [(0.0, 0.0, 0.0, 0.0), (1e-6, 3.0, 0.0, 0.2), (2e-6, 0.0, 3.4, 0.2), (3e-6, 0.0, 3.4, 0.2)]


def write_raw(path, points=POINTS, names=("time", "v(g)", "v(d)", "v(s)")):
    """Write a binary rawfile laid out as ngspice writes one."""
    header = ["Title: * stress case", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(points)}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + np.array(points, dtype="<f8").tobytes())
    return path


@pytest.fixture
def raw(tmp_path):
    return write_raw(tmp_path / "stress.raw")


def test_listing_gives_mos_devices_only():
    devices = mos_devices(LISTING)
    print("devices:", [device.name for device in devices])
    assert [device.name for device in devices] == ["n.x1.xm1.nsg13_hv_nmos", "n.x1.xm2.nsg13_hv_pmos"]
    assert (devices[0].drain, devices[0].gate, devices[0].source, devices[0].bulk) == ("d", "g", "s", "0")


def test_unknown_model_type_fails():
    with pytest.raises(MeasurementError, match="model type mosvar, neither MOS nor known"):
        mos_devices(CASES / "stress_listing_unknown.txt")


def test_missing_listing_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such listing"):
        mos_devices(tmp_path / "listing.txt")


def test_listing_without_mos_fails(tmp_path):
    listing = tmp_path / "listing.txt"
    listing.write_text("   12 : v1 g 0 1.0\n   13 : .end\n")
    with pytest.raises(MeasurementError, match="no MOS device"):
        mos_devices(listing)


def test_save_script_lists_terminal_nodes(tmp_path):
    script = tmp_path / "saves.txt"
    nodes = write_save_script(mos_devices(LISTING), script)
    lines = script.read_text().splitlines()
    print("\n".join(lines))
    assert nodes == 3
    assert lines[0] == "*ng_script"
    assert lines[-1] == "set stress_nodes = ( $stress_nodes v(d) v(g) v(s) )"


def test_worst_gate_voltage_over_the_run(raw):
    worst = gate_stress(mos_devices(LISTING), Waves(*read_raw(raw)))
    print(f"{worst.volts:.4f} V across {worst.terminal} of {worst.device} at {worst.time * 1e6:.3f} us")
    assert worst.volts == pytest.approx(3.4, abs=1e-9)
    assert (worst.device, worst.terminal) == ("n.x1.xm1.nsg13_hv_nmos", "gd")
    assert worst.time == pytest.approx(2e-6, rel=1e-9)
    assert worst.devices == 2


def test_worst_gate_voltage_in_a_window(raw):
    waves = Waves(*read_raw(raw))
    worst = gate_stress(mos_devices(LISTING), waves, waves.time <= 1.5e-6)
    print(f"{worst.volts:.4f} V across {worst.terminal} of {worst.device} at {worst.time * 1e6:.3f} us")
    assert worst.volts == pytest.approx(3.0, abs=1e-9)
    assert worst.time == pytest.approx(1e-6, rel=1e-9)


def test_empty_window_fails(raw):
    waves = Waves(*read_raw(raw))
    with pytest.raises(MeasurementError, match="holds no point"):
        gate_stress(mos_devices(LISTING), waves, np.zeros(len(waves.time), dtype=bool))


def test_unsaved_terminal_fails(tmp_path, raw):
    listing = tmp_path / "listing.txt"
    listing.write_text(LISTING.read_text() + "   346 : n.x1.xm3.nsg13_hv_pmos x1.q g 0 0 x1.xm2:sg13g2_hv_pmos_psp\n")
    with pytest.raises(MeasurementError, match="1 MOS terminal nodes were not saved: x1.q"):
        gate_stress(mos_devices(listing), Waves(*read_raw(raw)))


def test_truncated_rawfile_fails(raw):
    raw.write_bytes(raw.read_bytes()[:-8])
    with pytest.raises(MeasurementError, match="values where"):
        read_raw(raw)


def test_missing_rawfile_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such rawfile"):
        read_raw(tmp_path / "stress.raw")


def test_rawfile_with_nan_fails(tmp_path):
    raw = write_raw(tmp_path / "stress.raw", POINTS[:-1] + [(3e-6, 0.0, np.nan, 0.2)])
    with pytest.raises(MeasurementError, match="not finite"):
        read_raw(raw)
