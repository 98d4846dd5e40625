# Schematic of the drawn core for LVS

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ["ldo_core", "ota", "follower", "pass_array", "iloop_gi"]


def main():
    output = ROOT / (sys.argv[1] if len(sys.argv) > 1 else "build/schematic/ldo_core.sp")
    lines = ["* Regulating core with its blocks, wire loads left out for LVS", ""]

    # copy each block, dropping the estimated wire loads
    dropped = 0
    for block in BLOCKS:
        for line in (ROOT / "circuits" / f"{block}.sp").read_text().splitlines():
            if line.upper().startswith("CW"):
                dropped += 1
                continue
            lines.append(line)
        lines.append("")

    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text("\n".join(lines))
    print(f"core_netlist.py: wrote {output.relative_to(ROOT)}, {dropped} wire loads left out")


if __name__ == "__main__":
    main()
