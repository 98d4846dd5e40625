#!/usr/bin/env python3
"""Supply rejection of the psr bench at 10 kHz and 1 MHz."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))
from mast_quiet.measure import MeasurementError, load_wrdata, psr_db  # noqa: E402


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        freq, gain = load_wrdata(run / "psr.txt")
        figures = {"psr_10k_db": psr_db(freq, gain, 1e4), "psr_1m_db": psr_db(freq, gain, 1e6)}
    except MeasurementError as error:
        print(f"psr_post: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
