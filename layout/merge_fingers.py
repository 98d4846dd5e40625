# Merge parallel devices of an extracted netlist

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
from mast_quiet.spice_number import spice_number  # noqa: E402

JUNCTIONS = ("ad", "as", "pd", "ps")


class NetlistError(Exception):
    pass


def number(text, where):
    try:
        return spice_number(text)
    except ValueError:
        raise NetlistError(f"{where}: '{text}' is no number") from None


def logical_lines(text):
    """Join continuation lines, keeping the number of each card's first line."""
    cards = []
    for count, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            if not cards:
                raise NetlistError(f"line {count}: continuation with nothing before it")
            cards[-1][1] += " " + line[1:]
        else:
            cards.append([count, line])
    return cards


class Device:
    def __init__(self, words, where):
        self.name = words[0]
        split = next((n for n, word in enumerate(words) if "=" in word), len(words))
        self.nodes, self.model = words[1:split - 1], words[split - 1] if split > 1 else ""
        if not self.nodes or not re.fullmatch(r"[A-Za-z_][\w.]*", self.model):
            raise NetlistError(f"{where}: no nodes and model in '{' '.join(words)}'")
        self.params = {}
        for word in words[split:]:
            key, equals, value = word.partition("=")
            if not equals or not key or not value:
                raise NetlistError(f"{where}: '{word}' is no key=value")
            self.params[key.lower()] = value
        self.count = number(self.params.pop("m", "1"), where)
        self.mos = "mos" in self.model.lower() and len(self.nodes) == 4
        if self.mos:
            self.junction = {key: number(self.params.pop(key, "0"), where) for key in JUNCTIONS}
        for key in ("w", "l"):
            if key in self.params:
                number(self.params[key], where)

    def key(self):
        """Devices with equal keys are parallel and of one size."""
        sizes = tuple(sorted(self.params.items()))
        if self.mos:
            drain, gate, source, body = self.nodes
            return (self.model.lower(), gate, body, frozenset((drain, source)), sizes)
        return (self.model.lower(), tuple(self.nodes), sizes)


def merged(devices):
    """One device for a group of parallel fingers, its junctions the mean of the fingers' own."""
    first = devices[0]
    words = [first.name, *first.nodes, first.model]
    total = sum(device.count for device in devices)
    if first.mos:
        # Put the body's net at the source, as the schematic does, since Magic lists fingers either way.
        drain, gate, source, body = first.nodes
        if drain == body and source != body:
            drain, source = source, drain
        words[1:5] = [drain, gate, source, body]
        sums = dict.fromkeys(JUNCTIONS, 0.0)
        for device in devices:
            # Read a finger listed source first the other way round, since the model is symmetric.
            order = JUNCTIONS if device.nodes[0] == drain else ("as", "ad", "ps", "pd")
            for key, own in zip(JUNCTIONS, order):
                sums[key] += device.count * device.junction[own]
        words += [f"{key}={value / total:.6g}" for key, value in sums.items()]
    words += [f"{key}={value}" for key, value in first.params.items()]
    if total != 1:
        words.append(f"m={total:g}")
    return " ".join(words)


def merge(text):
    """Return the netlist with parallel devices merged and capacitors lumped by net pair, and a tally."""
    cards = logical_lines(text)
    out, groups, capacitors, slots = [], {}, {}, {}
    tally = {"devices_in": 0, "devices_out": 0, "capacitors_in": 0, "capacitors_out": 0}

    # sort each card into groups, keeping the place of its first member
    for count, line in cards:
        words = line.split()
        where = f"line {count}"
        if not words or words[0].startswith("*") or words[0].startswith("."):
            out.append(line)
            continue
        letter = words[0][0].upper()
        if letter == "X":
            device = Device(words, where)
            tally["devices_in"] += 1
            key = device.key()
            if key not in groups:
                groups[key] = []
                out.append(("device", key))
            groups[key].append(device)
        elif letter == "C":
            if len(words) != 4:
                raise NetlistError(f"{where}: a capacitor needs two nodes and a value: '{line}'")
            tally["capacitors_in"] += 1
            pair = tuple(sorted(words[1:3]))
            if pair not in capacitors:
                capacitors[pair] = 0.0
                slots[pair] = words[0]
                out.append(("capacitor", pair))
            capacitors[pair] += number(words[3], where)
        elif letter in "RLVIDMQ":
            out.append(line)
        else:
            raise NetlistError(f"{where}: unknown card '{line}'")

    # write the merged cards in place
    lines = []
    for item in out:
        if isinstance(item, str):
            lines.append(item)
        elif item[0] == "device":
            lines.append(merged(groups[item[1]]))
            tally["devices_out"] += 1
        else:
            pair = item[1]
            lines.append(f"{slots[pair]} {pair[0]} {pair[1]} {capacitors[pair]:.6g}")
            tally["capacitors_out"] += 1
    return "\n".join(lines) + "\n", tally


def main():
    source = ROOT / (sys.argv[1] if len(sys.argv) > 1 else "build/extracted/ldo_core.spice")
    target = ROOT / (sys.argv[2] if len(sys.argv) > 2 else "build/extracted/ldo_core_merged.spice")
    print(f"merge_fingers.py: reading {source}", flush=True)
    try:
        text, tally = merge(source.read_text())
    except (OSError, NetlistError) as error:
        sys.exit(f"merge_fingers.py: {source}: {error}")

    # mark the file as the project's own, after Magic's title
    lines = text.splitlines()
    if lines and lines[0].startswith("*"):
        lines[0] = lines[0].replace("extracted by Magic", "extracted by Magic, parallel devices merged")
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join(lines) + "\n")
    print(f"merge_fingers.py: {tally['devices_in']} devices to {tally['devices_out']}, "
          f"{tally['capacitors_in']} capacitors to {tally['capacitors_out']}, wrote {target}")


if __name__ == "__main__":
    main()
