#!/usr/bin/env python3
"""Trim-yield sweep from sampled block runs.

    python3 yield/sweep.py DIVIDER_RUNS N COMPARATOR_RUNS M OUT.png OUT.md

Each RUNS folder holds the sample folders of `signoff sim yield/yield.toml BENCH --samples N`.
"""

import datetime
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
from mast_quiet.trim_yield import (RESET_CODE, Spread, YieldError, sample_figures, tap_ratios,  # noqa: E402
                                   trim_errors, yield_fraction)

DRAWS = 10_000
SEEDS = {1.8: 18, 1.2: 12}
REFERENCE_SPREAD = 0.03
LIMIT_PCT = 1.5
LSB_PCT = 100 / 312
MARKED_CODES = (0, 16, 31)


def commit():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    if result.returncode != 0:
        raise YieldError("no git commit to name the run by")
    return result.stdout.strip() + (" with uncommitted changes" if dirty else "")


def divider_errors(runs, samples, taps):
    """Relative ratio error of each sample against the netlist's unit count, at the marked codes."""
    names = [f"ratio{tag}_c{code}" for tag in ("18", "12") for code in MARKED_CODES]
    figures = sample_figures(runs, names, samples)
    errors = {}
    for vrange, tag in ((1.8, "18"), (1.2, "12")):
        errors[vrange] = {code: figures[f"ratio{tag}_c{code}"] / taps[vrange][code] - 1 for code in MARKED_CODES}
    return errors


def main():
    if len(sys.argv) != 7:
        raise SystemExit(__doc__)
    divider_runs, comparator_runs = Path(sys.argv[1]), Path(sys.argv[3])
    divider_samples, comparator_samples = int(sys.argv[2]), int(sys.argv[4])
    png, markdown = Path(sys.argv[5]), Path(sys.argv[6])

    # read the netlist's taps and the sampled spreads
    taps = tap_ratios(ROOT / "circuits/divider.sp")
    errors = divider_errors(divider_runs, divider_samples, taps)
    offsets = sample_figures(comparator_runs, ["offset12_mv", "offset18_mv"], comparator_samples,
                             log_name="command.log")
    offset = {1.8: Spread.of(offsets["offset18_mv"] * 1e-3), 1.2: Spread.of(offsets["offset12_mv"] * 1e-3)}
    print(f"yield: {divider_samples} divider samples, {comparator_samples} comparator samples", flush=True)

    # draw and trim each range
    results = {}
    for vrange in (1.8, 1.2):
        spreads = {code: Spread.of(errors[vrange][code]) for code in MARKED_CODES}
        ratio_mean = np.interp(np.arange(32), MARKED_CODES, [spreads[code].mean for code in MARKED_CODES])
        before, after, codes = trim_errors(taps[vrange], vrange, DRAWS, SEEDS[vrange], REFERENCE_SPREAD,
                                           ratio_mean, spreads[RESET_CODE].sigma, offset[vrange])
        results[vrange] = dict(spreads=spreads, before=before, after=after, codes=codes,
                               fraction=yield_fraction(after, LIMIT_PCT))
        print(f"yield: {vrange} V range, {100 * results[vrange]['fraction']:.2f}% within +-{LIMIT_PCT}%, "
              f"after trim {after.min():+.3f} to {after.max():+.3f}%", flush=True)

    # plot the errors after trim
    figure, axes = plt.subplots(figsize=(5.6, 3.0), dpi=80)
    bins = np.linspace(-2.0, 2.0, 81)
    for vrange, color in ((1.8, "tab:blue"), (1.2, "tab:orange")):
        axes.hist(results[vrange]["after"], bins=bins, histtype="step", color=color, label=f"{vrange} V range")
    for edge in (-LIMIT_PCT, LIMIT_PCT):
        axes.axvline(edge, color="k", linestyle=":", linewidth=1)
    axes.set_xlabel("output error after trim (%)")
    axes.set_ylabel(f"draws of {DRAWS}")
    axes.legend(loc="upper left", fontsize=8)
    figure.tight_layout()
    figure.savefig(png)
    print(f"yield: wrote {png} ({png.stat().st_size // 1024} kB)", flush=True)

    # write the record
    date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d")
    rows = []
    for vrange in (1.8, 1.2):
        result = results[vrange]
        after = result["after"]
        outside = int(np.sum(np.abs(after) > LIMIT_PCT))
        rails = int(np.sum((result["codes"] == 0) | (result["codes"] == 31)))
        rows.append(f"| {vrange} V | {100 * result['fraction']:.2f}% | {outside} | "
                    f"{result['before'].min():+.2f} to {result['before'].max():+.2f}% | "
                    f"{after.min():+.3f} to {after.max():+.3f}% | {rails} |")
    spread_rows = []
    for vrange in (1.8, 1.2):
        spreads = results[vrange]["spreads"]
        cells = " | ".join(f"{100 * spreads[code].mean:+.3f} / {100 * spreads[code].sigma:.3f}%" for code in MARKED_CODES)
        spread_rows.append(f"| {vrange} V | {cells} | {1e3 * offset[vrange].mean:+.3f} / "
                           f"{1e3 * offset[vrange].sigma:.3f} mV |")
    rail_total = sum(int(np.sum((results[v]["codes"] == 0) | (results[v]["codes"] == 31))) for v in results)
    rail_note = ("No draw ended at code 0 or 31, so the trim range had margin left in every draw." if rail_total == 0
                 else f"{rail_total} draws ended at code 0 or 31, where the trim range ran out.")
    lines = [
        "# Trim yield",
        "",
        "This page and the histogram on it are written by yield/sweep.py, which `make yield` runs outside CI.",
        "",
        f"The trim search is run on {DRAWS:,} draws in each range through the Python model of the SAR, the",
        "same model that the RTL bench is checked against. Each draw takes a reference uniform within",
        f"+-{100 * REFERENCE_SPREAD:g}% of 0.6 V, a divider ratio error and a comparator offset. The output at each code is",
        "the reference over that code's tap ratio, and the comparator says the output is high once it",
        "exceeds the target by more than the offset. The yield is the share of draws whose output after",
        f"trim lies within +-{LIMIT_PCT}% of the range, the limit of the specification's trim row.",
        "",
        "## Result",
        "",
        f"These figures come from `make yield` on {date} at commit {commit()}, typical corner, with the",
        "divider and the comparator simulated from their schematics.",
        "",
        "| Range | Yield within +-1.5% | Draws outside | Error before trim | Error after trim | Codes at 0 or 31 |",
        "|---|---|---|---|---|---|",
        *rows,
        "",
        "![Output error after trim](yield_errors.png)",
        "",
        "The target ran these commands:",
        "",
        "```",
        f"signoff sim yield/yield.toml divider_taps --corner typical --samples {divider_samples} --out build/yield/divider",
        f"signoff sim yield/yield.toml comparator_offset --corner typical --samples {comparator_samples} "
        "--out build/yield/comparator",
        f"python3 yield/sweep.py {' '.join(sys.argv[1:])}",
        "```",
        "",
        "## Inputs",
        "",
        "The nominal tap ratios are solved from the unit resistors of the divider's netlist. The ratio error",
        f"and the comparator offset come from {divider_samples} and {comparator_samples} mismatch samples of two block",
        "benches at the typical corner. `divider_taps` holds VOUT at the range's level and reads the taps of",
        "the divider alone. `comparator_offset` bisects the comparator's flip point at each range's target",
        "with the trim bench's own search. Each cell gives the mean and the sigma of the sampled ratio error",
        "against the netlist's ratio, or the comparator's mean and sigma offset.",
        "",
        "| Range | Code 0 | Code 16 | Code 31 | Comparator |",
        "|---|---|---|---|---|",
        *spread_rows,
        "",
        "The mean ratio error is interpolated over the codes. One error with the sigma of code 16 is drawn",
        "for every tap of a draw, because the taps of a ladder share all but a few units of the string.",
        "",
        "## Left out",
        "",
        "The OTA's offset and the load regulation at 10 mA are not drawn. Both add to the reference's",
        "error in the same place and the search trims them the same way, so they matter only where a draw",
        f"runs out of the trim range. {rail_note}",
        "",
    ]
    markdown.write_text("\n".join(lines))
    print(f"yield: wrote {markdown}", flush=True)
    failed = [vrange for vrange in results if results[vrange]["fraction"] < 1.0]
    for vrange in failed:
        print(f"yield: {vrange} V range has draws outside +-{LIMIT_PCT}%", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except YieldError as error:
        print(f"yield: failed, {error}", flush=True)
        sys.exit(1)
