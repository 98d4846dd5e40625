#!/usr/bin/env python3
"""Plots the datasheet's curves.

    python3 doc/plot_datasheet.py SIGNOFF_SPEC DATASHEET_RUN OUT_FOLDER

SIGNOFF_SPEC is the spec folder of a run of signoff/mast_quiet.toml (its psr, loop and trim runs),
DATASHEET_RUN the folder that `make datasheet` fills (build/datasheet), and OUT_FOLDER takes the
PNGs. Every figure is read from the runs' own data files and logs.
"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))
from mast_quiet.measure import MeasurementError, load_wrdata  # noqa: E402
from mast_quiet.transient import load_traces  # noqa: E402

CORNERS = ["typical", "slow", "fast"]
COLOURS = {"typical": "C0", "slow": "C2", "fast": "C3"}
SIZE = (6, 4)
DPI = 100


def run_folder(bench, name):
    folder = bench / name
    if not folder.is_dir():
        raise MeasurementError(f"{folder}: no such run")
    return folder


def save(figure, out, name):
    path = out / name
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    size = path.stat().st_size
    print(f"plot_datasheet.py: wrote {path} ({size // 1024} kB)")
    if size > 60 * 1024:
        raise MeasurementError(f"{path}: {size} bytes, over the 60 kB of a datasheet plot")


def plot_psr(spec, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        folder = run_folder(spec / "psr", f"{corner}_esr_0.01_iload_0.02_vdd_3.0_vrange_1.8")
        freq, gain = load_wrdata(folder / "psr.txt")
        axes.semilogx(freq, -20 * np.log10(np.abs(gain)), color=COLOURS[corner], label=corner)
    axes.plot([1e4, 1e6], [55, 40], "kv", label="limits at 10 kHz and 1 MHz")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("PSR (dB)")
    axes.set_title("PSR, 20 mA, 1.8 V range, 3.0 V in, 10 mOhm, extracted core")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    save(figure, out, "psr.png")


def plot_loops(spec, out):
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    cases = [("loop_v.txt", "0.02", "V loop, 20 mA", "C0"), ("loop_v.txt", "0.0001", "V loop, 0.1 mA", "C1"),
             ("loop_i.txt", "0.02", "I loop, 20 mA", "C3")]
    for name, load, label, colour in cases:
        folder = run_folder(spec / "loop", f"typical_esr_0.01_iload_{load}_vrange_1.8")
        freq, gain = load_wrdata(folder / name)
        magnitude.semilogx(freq, 20 * np.log10(np.abs(gain)), color=colour, label=label)
        phase.semilogx(freq, np.degrees(np.unwrap(np.angle(gain))), color=colour)
    magnitude.axhline(0, color="0.5", linewidth=0.6)
    phase.axhline(-180, color="0.5", linewidth=0.6)
    magnitude.set_ylabel("gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    magnitude.set_title("Loop gains, typical, 1.8 V range, 10 mOhm, extracted core")
    magnitude.set_ylim(-60, 100)
    for axes in (magnitude, phase):
        axes.grid(True, which="both", linewidth=0.3)
    magnitude.legend(fontsize=8)
    save(figure, out, "loops.png")


def plot_noise(sheet, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        folder = run_folder(sheet / "noise/spec/noise", f"{corner}_esr_0.01_iload_0.02_vdd_3.0_vrange_1.8")
        freq, traces = load_traces(folder / "noise.txt", ["density"])
        density = traces["density"]
        axes.loglog(freq, density * 1e9, color=COLOURS[corner], label=corner)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("output noise (nV/rtHz)")
    axes.set_title("Output noise estimate (.noise), 20 mA, 1.8 V range, 3.0 V in")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    save(figure, out, "noise.png")


def plot_load_step(sheet, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in ["typical", "fast"]:
        folder = run_folder(sheet / "load_step/spec/load_step", f"{corner}_esr_0.01_vdd_3.0_vrange_1.8")
        time, traces = load_traces(folder / "load_step.txt", ["vout"])
        before = (time >= 95e-6) & (time <= 100e-6)
        if not np.any(before):
            raise MeasurementError(f"{folder}: no samples from 95 to 100 us")
        level = traces["vout"][before].mean()
        shown = time >= 95e-6
        grid = np.linspace(95e-6, time[-1], 1500)
        deviation = np.interp(grid, time[shown], traces["vout"][shown]) - level
        axes.plot(grid * 1e6, deviation * 1e3, color=COLOURS[corner], label=corner)
    axes.axvspan(100, 101, color="0.85", label="0.1 to 20 mA ramp")
    axes.axhline(-80, color="k", linestyle=":", linewidth=0.8, label="undershoot limit")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("VOUT change (mV)")
    axes.set_title("Load step, 1.8 V range, 3.0 V in, 10 mOhm, extracted core")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    save(figure, out, "load_step.png")


def printed_figures(bench, name):
    """The last value of one printed figure in each run of a bench, None where a run printed none."""
    runs = sorted(folder for folder in Path(bench).glob("*") if folder.is_dir())
    if not runs:
        raise MeasurementError(f"{bench}: no runs")
    figures = {}
    for folder in runs:
        log = folder / "run.log"
        if not log.is_file():
            raise MeasurementError(f"{log}: no such file")
        found = re.findall(rf"^{name} = (\S+)$", log.read_text(), re.MULTILINE)
        figures[folder.name] = float(found[-1]) if found else None
    return figures


def plot_dropout(sheet, out):
    figures = printed_figures(sheet / "dropout/spec/dropout", "dropout_mv")
    figure, axes = plt.subplots(figsize=SIZE)
    missing = []
    for temp, colour in (("-40", "C0"), ("125", "C3")):
        points = []
        for run, value in figures.items():
            found = re.search(rf"_iload_([0-9.e-]+)_temp_{temp}_", run)
            if not found:
                continue
            if value is None:
                missing.append(f"{float(found.group(1)) * 1e3:g} mA at {temp} C")
                continue
            points.append((float(found.group(1)) * 1e3, value))
        if not points:
            raise MeasurementError(f"no dropout at {temp} C")
        points.sort()
        axes.plot(*zip(*points), "o-", color=colour, label=f"slow, {temp} C")
    axes.axhline(300, color="k", linestyle=":", linewidth=0.8, label="limit at 20 mA")
    axes.set_xlabel("load (mA)")
    axes.set_ylabel("dropout (mV)")
    axes.set_title("Dropout, output 2% low, 1.8 V range, extracted core")
    if missing:
        axes.text(0.02, 0.85, "no figure: " + ", ".join(missing), transform=axes.transAxes, va="top", fontsize=8)
    axes.set_ylim(bottom=0)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8, loc="lower right")
    save(figure, out, "dropout.png")
    print(f"plot_datasheet.py: dropout runs without a figure: {', '.join(missing) or 'none'}")


def trim_errors(spec):
    """Errors before and after trim from each trim run's log, and the runs that signoff voids."""
    before, after, voided = [], [], []
    runs = sorted((spec / "trim").glob("typical_*"))
    if not runs:
        raise MeasurementError(f"{spec / 'trim'}: no trim runs")
    for folder in runs:
        log = folder / "command.log"
        if not log.is_file():
            raise MeasurementError(f"{log}: no such file")
        text = log.read_text()
        if "failed" in text:
            voided.append(folder.name)
            continue
        found = {name: re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)
                 for name in ("err_before_pct", "err_after_pct")}
        if not all(found.values()):
            raise MeasurementError(f"{folder}: no error before or after trim in command.log")
        before.append(float(found["err_before_pct"][-1]))
        after.append(float(found["err_after_pct"][-1]))
    return np.array(before), np.array(after), voided


def plot_trim(spec, out):
    before, after, voided = trim_errors(spec)
    figure, axes = plt.subplots(figsize=SIZE)
    bins = np.arange(-4, 4.01, 0.1)
    axes.hist(before, bins=bins, color="0.7", label="before trim")
    axes.hist(after, bins=bins, color="C0", label="after trim")
    for limit in (-1.5, 1.5):
        axes.axvline(limit, color="k", linestyle=":", linewidth=0.8)
    axes.set_xlabel("output error (%)")
    axes.set_ylabel("runs")
    axes.set_title(f"Trim, 10 mA, both ranges, {len(after)} of {len(after) + len(voided)} runs counted")
    axes.legend(fontsize=8)
    save(figure, out, "trim.png")
    print(f"plot_datasheet.py: trim runs voided by signoff and left out: {', '.join(voided) or 'none'}")


def main():
    if len(sys.argv) != 4:
        raise SystemExit(__doc__)
    spec, sheet, out = (Path(argument) for argument in sys.argv[1:])
    out.mkdir(parents=True, exist_ok=True)
    try:
        plot_psr(spec, out)
        plot_loops(spec, out)
        plot_trim(spec, out)
        plot_noise(sheet, out)
        plot_load_step(sheet, out)
        plot_dropout(sheet, out)
    except MeasurementError as error:
        print(f"plot_datasheet.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
