"""Trim yield over drawn spreads."""

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .sar import RESET_CODE, search

CODES = 32
REFERENCE = 0.6
RANGES = {1.8: "A", 1.2: "B"}


class YieldError(Exception):
    """An input to the sweep is missing or cannot be read."""


def tap_ratios(divider_path):
    """VFB / VOUT at every code of both ladders, from the unit resistors of the divider's netlist.

    Every rhigh instance is one equal unit, so the string is solved as a network of unit
    conductances with VSS at 0 and VOUT at 1. Returns {range: array of 32 ratios by code}.
    """
    path = Path(divider_path)
    if not path.is_file():
        raise YieldError(f"{path}: no divider netlist")
    text = path.read_text()
    body = re.search(r"(?ims)^\.subckt\s+divider\b.*?$(.*?)^\.ends", text)
    if not body:
        raise YieldError(f"{path}: no divider subcircuit")
    units = []
    for line in body.group(1).splitlines():
        words = line.split(";")[0].split()
        if words and words[0].upper().startswith("XR"):
            if len(words) < 5 or words[4].lower() != "rhigh":
                raise YieldError(f"{path}: {words[0]} is not an rhigh unit")
            units.append((words[1].upper(), words[2].upper()))
    if not units:
        raise YieldError(f"{path}: no resistor units")

    # solve the unit network
    nodes = sorted({node for pair in units for node in pair} - {"VSS", "VOUT"})
    if any(f"{letter}{code}" not in nodes for letter in RANGES.values() for code in range(CODES)):
        raise YieldError(f"{path}: a tap of the ladders is missing")
    index = {node: k for k, node in enumerate(nodes)}
    matrix = np.zeros((len(nodes), len(nodes)))
    source = np.zeros(len(nodes))
    for a, b in units:
        for here, there in ((a, b), (b, a)):
            if here not in index:
                continue
            matrix[index[here], index[here]] += 1
            if there in index:
                matrix[index[here], index[there]] -= 1
            elif there == "VOUT":
                source[index[here]] += 1
    voltage = np.linalg.solve(matrix, source)
    return {vrange: np.array([voltage[index[f"{letter}{code}"]] for code in range(CODES)])
            for vrange, letter in RANGES.items()}


@dataclass
class Spread:
    """Mean and sigma of one sampled quantity, with the number of samples behind them."""
    mean: float
    sigma: float
    samples: int

    @classmethod
    def of(cls, values):
        values = np.asarray(values, dtype=float)
        if len(values) < 3 or not np.all(np.isfinite(values)):
            raise YieldError(f"a spread needs three or more finite samples, not {len(values)}")
        return cls(float(values.mean()), float(values.std(ddof=1)), len(values))


def trim_errors(taps, vrange, draws, seed, reference_spread, ratio_mean, ratio_sigma, offset):
    """Output errors before and after the SAR's search, one pair per draw, in percent.

    taps are the nominal ratios by code, ratio_mean the mean relative ratio error by code,
    ratio_sigma the sigma of the error shared by every tap, and offset the comparator's Spread in V.
    Returns (before, after, codes).
    """
    rng = np.random.default_rng(seed)
    vref = REFERENCE * (1 + reference_spread * rng.uniform(-1.0, 1.0, draws))
    ratio_draw = rng.standard_normal(draws) * ratio_sigma
    offset_draw = offset.mean + offset.sigma * rng.standard_normal(draws)
    before, after, codes = np.empty(draws), np.empty(draws), np.empty(draws, dtype=int)
    for k in range(draws):
        vout = vref[k] / (taps * (1 + ratio_mean + ratio_draw[k]))
        code, _ = search(lambda trial: vout[trial] - vrange > offset_draw[k])
        before[k] = 100 * (vout[RESET_CODE] - vrange) / vrange
        after[k] = 100 * (vout[code] - vrange) / vrange
        codes[k] = code
    return before, after, codes


def yield_fraction(errors, limit):
    return float(np.mean(np.abs(errors) <= limit))


def sample_figures(bench_folder, names, samples, log_name="run.log"):
    """Figures printed by each mismatch sample of one bench, as {name: array by sample}.

    bench_folder holds typical_sample_1 .. typical_sample_N from `signoff sim --samples N`, each
    with its log (run.log for a deck, command.log for a command). A missing sample, figure or
    number stops the sweep.
    """
    folder = Path(bench_folder)
    values = {name: [] for name in names}
    for sample in range(1, samples + 1):
        log = folder / f"typical_sample_{sample}" / log_name
        if not log.is_file():
            raise YieldError(f"{log}: missing")
        found = {}
        for line in log.read_text(errors="replace").splitlines():
            match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
            if match and match.group(1) in values:
                try:
                    found[match.group(1)] = float(match.group(2))
                except ValueError:
                    raise YieldError(f"{log}: {match.group(1)} is not a number ({match.group(2)})") from None
        missing = [name for name in names if name not in found]
        if missing:
            raise YieldError(f"{log}: no {', '.join(missing)}")
        for name in names:
            values[name].append(found[name])
    return {name: np.array(series) for name, series in values.items()}
