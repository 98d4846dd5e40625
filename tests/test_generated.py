"""The committed divider netlist is what its generator writes."""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_divider_matches_its_generator():
    written = subprocess.run([sys.executable, str(ROOT / "circuits" / "divider_gen.py")],
                             capture_output=True, text=True, check=True).stdout
    assert written == (ROOT / "circuits" / "divider.sp").read_text()
