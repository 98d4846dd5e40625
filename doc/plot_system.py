#!/usr/bin/env python3
"""Plots VOUT, DONE and the trim code of a system run.

    python3 doc/plot_system.py RUN_FOLDER OUT.png

RUN_FOLDER holds the system bench's system.txt (the schematic run of `make typical`).
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))
from mast_quiet.transient import load_traces  # noqa: E402

BITS = ["t4", "t3", "t2", "t1", "t0"]


def main():
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    run, out = Path(sys.argv[1]), Path(sys.argv[2])
    time, traces = load_traces(run / "system.txt", ["vout", "done", "vlogic"] + BITS)
    micro = time * 1e6
    half = 0.5 * traces["vlogic"].max()
    code = sum((traces[bit] > half) * (16 >> index) for index, bit in enumerate(BITS))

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
    top.set_title("mast-quiet system run, schematic, typical corner")
    bottom.step(micro, code, where="post", color="C1", linewidth=1, label="trim code")
    bottom.plot(micro, 31 * (traces["done"] > 0.5), color="C2", linewidth=0.8, label="DONE")
    bottom.set_ylabel("code")
    bottom.set_xlabel("time (us)")
    bottom.legend(loc="upper left", fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


if __name__ == "__main__":
    main()
