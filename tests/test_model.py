"""Tests of the small-signal model."""

import math
from pathlib import Path

import numpy as np
import pytest

from mast_quiet.model import ModelError, Regulator, fit_single_pole, load_parameters, sweep

CASES = Path(__file__).parent / "cases"


def single_pole():
    return load_parameters(CASES / "model_single_pole.json")


def closed_form(p, freq):
    """VOUT / VIN of a single-pole OTA and ideal follower, with E tracking VIN through g_EV and C_EV."""
    x = 2j * np.pi * np.asarray(freq)
    y_e = 1 / p["R_EO"] + x * p["C_E"]
    y_ev = p["g_EV"] + x * p["C_EV"]
    g_ds, g_o = 1 / p["r_dsP"], 1 / p["r_oP"]
    share = 1 + 1 / p["N"]
    y_out = x * p["C_O"]
    numerator = share * (p["g_mP"] * (1 - y_ev / y_e) + g_ds)
    return numerator / (y_out + g_o + share * p["g_mP"] * p["G_E"] * p["beta"] / y_e)


def test_single_pole_matches_closed_form():
    print("model: single-pole OTA against its closed form, 10 Hz to 100 MHz")
    p = single_pole()
    freq = sweep(10, 100e6, 10)
    model = Regulator(p).supply_gain(freq)
    expected = closed_form(p, freq)
    assert np.all(np.abs(model - expected) <= 1e-6 * np.abs(expected))


def test_single_pole_psr_at_dc():
    print("model: low-frequency rejection against r_dsP G_E R_EO g_mP beta")
    p = single_pole()
    p.update(g_EV=1 / p["R_EO"], C_EV=p["C_E"])
    loop = p["r_dsP"] * p["G_E"] * p["R_EO"] * p["g_mP"] * p["beta"]
    assert Regulator(p).psr_db(10) == pytest.approx(20 * math.log10(loop), abs=0.1)


def test_double_g_e_adds_6_db():
    print("model: doubling G_E raises the rejection at 100 Hz by 6 dB")
    p = single_pole()
    base = Regulator(p).psr_db(100)
    p["G_E"] *= 2
    assert Regulator(p).psr_db(100) - base == pytest.approx(20 * math.log10(2), abs=0.05)


def test_half_tracking_error_adds_6_db_at_1_mhz():
    print("model: halving the share of C_E off VIN raises the rejection at 1 MHz by about 6 dB")
    p = single_pole()
    p.update(g_EV=1 / p["R_EO"], r_dsP=1e12, r_oP=1e12)
    p["C_EV"] = 0.8 * p["C_E"]
    first = Regulator(p).psr_db(1e6)
    p["C_EV"] = 0.9 * p["C_E"]
    assert Regulator(p).psr_db(1e6) - first == pytest.approx(6.0, abs=0.3)


def test_swapped_ota_sign_fails_the_margin():
    print("model: a swapped OTA sign must fail the V-loop margin")
    p = single_pole()
    p["G_E"] = -p["G_E"]
    with pytest.raises(ModelError):
        Regulator(p).margins(sweep(1e-2, 100e6))


def test_single_pole_fit():
    print("model: a 3 uS, 5 MHz single pole is fitted back")
    freq = sweep(1e3, 2e6, 20)
    response = 3e-6 / (1 + 1j * freq / 5e6)
    gain, pole = fit_single_pole(freq, response)
    assert gain == pytest.approx(3e-6, rel=1e-6)
    assert pole == pytest.approx(5e6, rel=1e-6)


@pytest.mark.parametrize("name", ["model_garbled.json", "model_missing_parameter.json", "no_such_file.json"])
def test_bad_parameter_file_fails(name):
    print(f"model: {name} must be refused")
    with pytest.raises(ModelError):
        load_parameters(CASES / name)
