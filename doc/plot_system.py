#!/usr/bin/env python3
"""Plots VOUT, DONE and the trim code of a system run.

    python3 doc/plot_system.py RUN_FOLDER OUT.png

RUN_FOLDER holds the system bench's system.txt, whose columns are those of the deck's wrdata line.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))
from mast_quiet.measure import MeasurementError  # noqa: E402
from mast_quiet.transient import load_traces, written_traces  # noqa: E402

DECK = Path(__file__).resolve().parent.parent / "benches" / "system.sp"
BITS = ["t4", "t3", "t2", "t1", "t0"]
NEEDED = ["vout", "done", "vlogic"] + BITS


def plot(run, out, deck=DECK):
    names = written_traces(deck, "system.txt")
    missing = [name for name in NEEDED if name not in names]
    if missing:
        raise MeasurementError(f"{deck}: system.txt lacks {', '.join(missing)}")
    time, traces = load_traces(Path(run) / "system.txt", names)
    micro = time * 1e6
    half = 0.5 * traces["vlogic"].max()
    code = sum((traces[bit] > half) * (16 >> index) for index, bit in enumerate(BITS))

    # output with the row's band, then the code and DONE
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 4.5), sharex=True,
                                         gridspec_kw={"height_ratios": [3, 1]})
    top.plot(micro, traces["vout"], color="C0", linewidth=1)
    top.axhline(1.8 * 1.015, color="0.6", linestyle=":", linewidth=0.8)
    top.axhline(1.8 * 0.985, color="0.6", linestyle=":", linewidth=0.8)
    top.set_ylabel("VOUT (V)")
    top.set_ylim(0, 2.2)
    for at, label in ((60, "20 mA"), (100, "1.2 to 1.8 V"), (190, "SAR")):
        top.axvline(at, color="0.8", linewidth=0.8)
        top.text(at + 2, 0.15, label, fontsize=8)
    top.set_title("mast-quiet system run, typical corner")
    bottom.step(micro, code, where="post", color="C1", linewidth=1, label="trim code")
    bottom.plot(micro, 31 * (traces["done"] > half), color="C2", linewidth=0.8, label="DONE")
    bottom.set_ylabel("code")
    bottom.set_xlabel("time (us)")
    bottom.legend(loc="upper left", fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    plt.close(figure)


def main():
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    try:
        plot(sys.argv[1], sys.argv[2])
    except MeasurementError as error:
        raise SystemExit(f"plot_system: {error}")
    print(f"plot_system: wrote {sys.argv[2]}")


if __name__ == "__main__":
    main()
