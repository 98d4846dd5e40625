#!/usr/bin/env python3
"""PSR curves of the model beside the extracted core.

    python3 doc/plot_psr_curves.py RUNS_FOLDER OUT.png

RUNS_FOLDER holds one folder a corner from `signoff sim ... model`, each with the whole regulator's
psr.txt and the model's model_psr.txt.
"""

import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))
from mast_quiet.measure import load_wrdata  # noqa: E402

CORNERS = {"typical": "tab:blue", "slow": "tab:orange", "fast": "tab:red"}


def main():
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    runs, out = Path(sys.argv[1]), Path(sys.argv[2])
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)

    # plot each corner, transistors solid and model dashed
    for corner, colour in CORNERS.items():
        folders = sorted(runs.glob(f"{corner}*"))
        if len(folders) != 1:
            raise SystemExit(f"plot_psr_curves: expected one {corner} run under {runs}, found {len(folders)}")
        freq, gain = load_wrdata(folders[0] / "psr.txt")
        model = np.loadtxt(folders[0] / "model_psr.txt")
        print(f"plot_psr_curves: {corner} from {folders[0]}")
        axes.semilogx(freq, -20 * np.log10(np.abs(gain)), color=colour, label=f"{corner}, extracted")
        axes.semilogx(model[:, 0], -20 * np.log10(np.hypot(model[:, 1], model[:, 2])), color=colour,
                      linestyle="--", label=f"{corner}, model")

    # mark the specification's limits
    axes.plot([1e4], [55], "kv", markersize=5)
    axes.plot([1e6], [40], "kv", markersize=5)
    axes.set_xlim(10, 100e6)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("PSR (dB)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, ncol=2)
    axes.set_title("20 mA, 1.8 V range, 10 mOhm ESR", fontsize=9)
    figure.tight_layout()
    figure.savefig(out)
    print(f"plot_psr_curves: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
