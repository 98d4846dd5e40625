# Wiring capacitance of nets in an extracted block

import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
from mast_quiet.spice_number import spice_number  # noqa: E402

# wire loads that each schematic carried until the benches took its extraction
# The divider's schematic carried none.
ESTIMATES = {"ldo_core": {"E": 10e-15, "G": 0.5e-12, "SENSE": 50e-15}, "divider": {"VFB": 0.0}}

# shielded nets, listed against every other net
# Every femtofarad from VFB or VREF to a net that moves with VIN, from VBP to any
# net but VIN and from VBN to any net but VSS shows in vfb_coupling. In the divider,
# the tree's root nodes and CX join VFB when their range is selected.
SHIELDED = {"ldo_core": ["VFB", "VREF", "VBP", "VBN"], "divider": ["VFB", "CX", "L18", "L12"]}

# the level shifters' outputs, which swing with VSEL
SELECTS = {"S18", "S18B"} | {f"T{bit}{suffix}" for bit in range(5) for suffix in ("", "B")}


def main():
    path = ROOT / (sys.argv[1] if len(sys.argv) > 1 else "build/extracted/ldo_core.spice")
    total = defaultdict(float)
    pairs = defaultdict(float)
    to_ground = defaultdict(float)
    to_supply = defaultdict(float)

    # sum the wiring capacitors on each net
    text = path.read_text()
    block = next(line.split()[1] for line in text.splitlines() if line.lower().startswith(".subckt"))
    print(f"wire_caps.py: {block} from {path.relative_to(ROOT)}")
    for line in text.splitlines():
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
    for net, estimate in ESTIMATES[block].items():
        print(f"| {net} | {estimate * 1e15:.1f} | {total[net] * 1e15:.1f} | "
              f"{to_ground[net] * 1e15:.1f} | {to_supply[net] * 1e15:.1f} |")

    # list each shielded net's couplings, largest first
    print()
    print("| Net | Other net | Extracted (fF) |")
    print("|---|---|---|")
    for net in SHIELDED[block]:
        couplings = sorted(((farads, other) for (first, other), farads in pairs.items() if first == net),
                           reverse=True)
        selects = sum(farads for farads, other in couplings if other in SELECTS)
        rest = sum(farads for farads, other in couplings if farads < 0.5e-15 and other not in SELECTS)
        for farads, other in couplings:
            if farads >= 0.5e-15 and other not in SELECTS:
                print(f"| {net} | {other} | {farads * 1e15:.2f} |")
        if selects:
            print(f"| {net} | select lines S18 to T4B | {selects * 1e15:.3f} |")
        print(f"| {net} | all others | {rest * 1e15:.2f} |")


if __name__ == "__main__":
    main()
