"""The divider's layout script places what circuits/divider.sp holds."""

import sys
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import divider  # noqa: E402


def schematic():
    resistors, switches = Counter(), Counter()
    for line in (ROOT / "circuits" / "divider.sp").read_text().splitlines():
        words = line.split(";")[0].split()
        if not words:
            continue
        if words[0].startswith("XR"):
            resistors[frozenset(words[1:3])] += 1
        elif words[0].startswith("XM"):
            drain, gate, source = words[1:4]
            switches[(frozenset((drain, source)), gate)] += 1
    return resistors, switches


def test_string_units_join_the_schematic_nodes():
    groups, _ = divider.string_groups()
    placed = Counter()
    for group in groups:
        placed[frozenset(group["nodes"])] += len(group["columns"])
    resistors, _ = schematic()
    assert placed == resistors


def test_switches_join_the_schematic_nodes():
    drawing = divider.Drawing("divider")
    taps, _ = divider.draw_string(drawing)
    slots = []
    for letter, out, gate in (("A", "L18", "S18"), ("B", "L12", "S18B")):
        slots += divider.tree_slots(letter, taps, out, gate)[0]
    placed = Counter((frozenset((slot["drain"], slot["source"])), slot["gate"]) for slot in slots)
    placed[(frozenset(("CX", "VFB")), "S18B")] += 1
    _, switches = schematic()
    assert placed == switches


def test_each_leaf_sits_under_its_tap():
    drawing = divider.Drawing("divider")
    taps, _ = divider.draw_string(drawing)
    for letter in "AB":
        slots, pitch = divider.tree_slots(letter, taps, "L", "S")
        assert pitch == pytest.approx(2.1)
        for slot in slots:
            if slot["bit"] == 0:
                assert slot["x"] == pytest.approx(taps[slot["drain"]][0])
