"""Reference model of the trim SAR."""

import pytest

from mast_quiet.sar import RESET_CODE, SarTrim, search


@pytest.mark.parametrize("highest_below", range(32))
def test_search_ends_on_the_highest_code_below_the_target(highest_below):
    code, tried = search(lambda trial: trial > highest_below)
    assert code == highest_below
    assert tried[0] == RESET_CODE
    assert len(tried) == 5


def test_search_with_every_code_above_ends_at_zero():
    assert search(lambda trial: True)[0] == 0


def test_search_with_no_code_above_ends_at_31():
    assert search(lambda trial: False)[0] == 31


def test_done_only_after_five_decisions_and_start_is_edge_triggered():
    sar = SarTrim()
    sar.falling_edge(True, False)
    for _ in range(4):
        assert not sar.falling_edge(True, False)[1]
    assert sar.falling_edge(True, False)[1]

    # start held high does not begin a second search
    assert sar.falling_edge(True, True) == (31, True)
