"""Tests of the model bench's blocks from an extracted core."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"


@pytest.fixture
def bench(monkeypatch):
    monkeypatch.chdir(ROOT)
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches/model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def core():
    return (CASES / "model_extracted_core.spice").read_text()


def test_devices_go_to_their_blocks(bench):
    print("model bench: pass finger, follower and C_E find their blocks, the dummy is dropped")
    _, inside, extra, _, _ = bench.wiring(core())
    text, devices, dummies = bench.extracted_blocks(core(), inside)
    blocks = bench.subcircuits(text)
    assert (devices, dummies) == (3, 1)
    assert "X0 out g vin vin sg13_hv_pmos" in blocks["pass_array"][1]
    assert "X150 fd e g g sg13_hv_pmos" in blocks["follower"][1]
    assert "X585 vin out cap_cmim" in blocks["ota"][1]


def test_wiring_to_a_core_net_gets_an_extra_port(bench):
    print("model bench: the OTA mirror's capacitance to VOUT reaches it through core_vout")
    top, inside, extra, left_out, total = bench.wiring(core())
    assert top == ["C1 g vin 1.293e-12"]
    assert "C2 d core_vout 9.42e-15" in inside["ota"]
    assert extra["ota"] == {"vout", "g"}
    assert left_out == 0.0
    assert total == pytest.approx(1.293e-12 + 9.42e-15 + 0.75e-15)
    text, _, _ = bench.extracted_blocks(core(), inside)
    blocks, deck = bench.add_ports(text, bench.body(ROOT / "benches/model_blocks.sp"), extra)
    assert bench.subcircuits(blocks)["ota"][0][-2:] == ["core_g", "core_vout"]
    assert "XOTA vin 0 inp vref e vbn vbp vbpc tail tsw fe fd g vout ota" in deck


def test_device_of_no_block_fails(bench):
    print("model bench: an extracted device that matches no block must fail")
    text = core().replace("X123 VIN VIN VIN VIN", "X123 VOUT E VIN VIN")
    _, inside, _, _, _ = bench.wiring(text)
    with pytest.raises(bench.BenchError, match="matches no single block"):
        bench.extracted_blocks(text, inside)


def test_core_missing_fails(bench):
    print("model bench: a netlist without ldo_core must fail")
    with pytest.raises(bench.BenchError, match="no ldo_core"):
        bench.wiring("* empty\n")
