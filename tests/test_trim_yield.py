"""Tests of the trim-yield sweep."""

from pathlib import Path

import numpy as np
import pytest

from mast_quiet.trim_yield import Spread, YieldError, sample_figures, tap_ratios, trim_errors, yield_fraction

ROOT = Path(__file__).parent.parent
NO_OFFSET = Spread(0.0, 0.0, 3)


def test_taps_of_the_divider_netlist():
    print("trim_yield: code 16 sits at 1/3 and 1/2, a step is a third or a half of one of 312 units")
    taps = tap_ratios(ROOT / "circuits/divider.sp")
    assert taps[1.8][16] == pytest.approx(1 / 3, rel=1e-9)
    assert taps[1.2][16] == pytest.approx(1 / 2, rel=1e-9)
    assert np.allclose(np.diff(taps[1.8]), -1 / 3 / 312, rtol=1e-6)
    assert np.allclose(np.diff(taps[1.2]), -1 / 2 / 312, rtol=1e-6)


def test_divider_with_a_missing_tap_fails(tmp_path):
    print("trim_yield: the divider with tap A7 renamed must fail")
    path = tmp_path / "divider.sp"
    path.write_text((ROOT / "circuits/divider.sp").read_text().replace(" A7 ", " A7X "))
    with pytest.raises(YieldError, match="tap"):
        tap_ratios(path)


def test_divider_with_a_foreign_resistor_fails(tmp_path):
    print("trim_yield: a string unit that is not rhigh must fail")
    path = tmp_path / "divider.sp"
    path.write_text((ROOT / "circuits/divider.sp").read_text().replace("XRBOT0 VSS BOT_1 VSS rhigh",
                                                                        "XRBOT0 VSS BOT_1 VSS rppd"))
    with pytest.raises(YieldError, match="not an rhigh unit"):
        tap_ratios(path)


def test_missing_divider_fails(tmp_path):
    print("trim_yield: a missing divider netlist must fail")
    with pytest.raises(YieldError):
        tap_ratios(tmp_path / "divider.sp")


def test_search_on_a_reference_1_pct_high():
    print("trim_yield: 1% high reference, no mismatch, trims to code 12 and -0.28%")
    taps = tap_ratios(ROOT / "circuits/divider.sp")[1.8]
    reference = 0.606 / 0.6 - 1
    before, after, codes = trim_errors(taps / (1 + reference), 1.8, 4, 1, 0.0, 0.0, 0.0, NO_OFFSET)
    assert np.all(codes == 12)
    assert np.allclose(before, 1.0, atol=1e-9)
    assert np.allclose(after, 100 * (1.01 * 104 / (104 + 4 / 3) - 1), atol=1e-9)


def test_comparator_offset_raises_the_trimmed_output():
    print("trim_yield: a comparator that flips 5 mV high ends one code higher")
    taps = tap_ratios(ROOT / "circuits/divider.sp")[1.8] / 1.01
    _, _, codes = trim_errors(taps, 1.8, 2, 1, 0.0, 0.0, 0.0, Spread(5e-3, 0.0, 3))
    assert np.all(codes == 13)


def test_yield_fraction_counts_both_signs():
    print("trim_yield: three of five errors lie within +-1.5%")
    assert yield_fraction(np.array([-2.0, -1.0, 0.0, 1.4, 1.6]), 1.5) == pytest.approx(0.6)
    assert yield_fraction(np.array([1.6, 1.4, 0.0, -1.0, -2.0]), 1.5) == pytest.approx(0.6)


def test_spread_needs_finite_samples():
    print("trim_yield: a spread of two samples, or of a NaN, must fail")
    with pytest.raises(YieldError):
        Spread.of([1.0, 2.0])
    with pytest.raises(YieldError):
        Spread.of([1.0, 2.0, float("nan")])
    assert Spread.of([1.0, 2.0, 3.0]).sigma == pytest.approx(1.0)


def write_sample(folder, sample, text, log_name="run.log"):
    path = folder / f"typical_sample_{sample}"
    path.mkdir(parents=True)
    (path / log_name).write_text(text)


def test_sample_figures_read_each_sample(tmp_path):
    print("trim_yield: two samples' figures are read in order")
    write_sample(tmp_path, 1, "offset18_mv = 0.5\n")
    write_sample(tmp_path, 2, "note\noffset18_mv = -1.25\n")
    assert list(sample_figures(tmp_path, ["offset18_mv"], 2)["offset18_mv"]) == [0.5, -1.25]


def test_sample_figures_missing_sample_or_figure_fails(tmp_path):
    print("trim_yield: a missing sample, a missing figure or a garbled number must fail")
    write_sample(tmp_path, 1, "offset18_mv = 0.5\n")
    with pytest.raises(YieldError, match="missing"):
        sample_figures(tmp_path, ["offset18_mv"], 2)
    with pytest.raises(YieldError, match="no offset12_mv"):
        sample_figures(tmp_path, ["offset12_mv"], 1)
    write_sample(tmp_path, 2, "offset18_mv = 0.5x\n")
    with pytest.raises(YieldError, match="not a number"):
        sample_figures(tmp_path, ["offset18_mv"], 2)
