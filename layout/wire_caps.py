# Wiring capacitance of nets in the extracted core

import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
from mast_quiet.spice_number import spice_number  # noqa: E402

# wire loads that the core's schematic carried until the benches took its extraction
ESTIMATES = {"E": 10e-15, "G": 0.5e-12, "SENSE": 50e-15}

# shielded nets, listed against every other net
# Every femtofarad from VFB or VREF to a net that moves with VIN, from VBP to any
# net but VIN and from VBN to any net but VSS shows in vfb_coupling.
SHIELDED = ["VFB", "VREF", "VBP", "VBN"]


def main():
    path = ROOT / (sys.argv[1] if len(sys.argv) > 1 else "build/extracted/ldo_core.spice")
    total = defaultdict(float)
    pairs = defaultdict(float)
    to_ground = defaultdict(float)
    to_supply = defaultdict(float)

    # sum the wiring capacitors on each net
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) < 4 or not words[0].upper().startswith("C"):
            continue
        first, second, farads = words[1].upper(), words[2].upper(), spice_number(words[3])
        for net, other in ((first, second), (second, first)):
            total[net] += farads
            pairs[net, other] += farads
            if other == "VSS":
                to_ground[net] += farads
            if other == "VIN":
                to_supply[net] += farads

    print("| Net | Schematic estimate (fF) | Extracted total (fF) | to VSS (fF) | to VIN (fF) |")
    print("|---|---|---|---|---|")
    for net, estimate in ESTIMATES.items():
        print(f"| {net} | {estimate * 1e15:.1f} | {total[net] * 1e15:.1f} | "
              f"{to_ground[net] * 1e15:.1f} | {to_supply[net] * 1e15:.1f} |")

    # list each shielded net's couplings, largest first
    print()
    print("| Net | Other net | Extracted (fF) |")
    print("|---|---|---|")
    for net in SHIELDED:
        couplings = sorted(((farads, other) for (first, other), farads in pairs.items() if first == net),
                           reverse=True)
        rest = sum(farads for farads, _ in couplings if farads < 0.5e-15)
        for farads, other in couplings:
            if farads >= 0.5e-15:
                print(f"| {net} | {other} | {farads * 1e15:.2f} |")
        print(f"| {net} | all others | {rest * 1e15:.2f} |")


if __name__ == "__main__":
    main()
