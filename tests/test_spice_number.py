"""SPICE number parsing."""

import pytest

from mast_quiet.spice_number import spice_number


def test_scale_suffixes_and_units():
    assert spice_number("1.5e-15") == pytest.approx(1.5e-15)
    assert spice_number("10f") == pytest.approx(1e-14)
    assert spice_number("10fF") == pytest.approx(1e-14)
    assert spice_number("2meg") == pytest.approx(2e6)
    assert spice_number("2M") == pytest.approx(2e-3)
    assert spice_number("-0.5u") == pytest.approx(-5e-7)


@pytest.mark.parametrize("text", ["", "f10", "1.2.3", "abc"])
def test_garbage_is_refused(text):
    with pytest.raises(ValueError):
        spice_number(text)
