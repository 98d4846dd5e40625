# Feedback divider layout

import sys
from pathlib import Path

from kit import CUT, Drawing

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "circuits"))
from divider_gen import BOTTOM, CODES, MIDDLE, TOP  # noqa: E402

OUTPUT = ROOT / "build/gds/divider.gds"
UNIT = {"w": "1u", "l": "1.25u", "b": "0"}
SWITCH = {"w": "0.5u", "l": "0.45u", "ng": "1"}
RANGE_SWITCH = {"w": "2u", "l": "0.45u", "ng": "1"}

# String array: two rows of unit columns. The tap row holds both ladders and the middle
# string, so that both tap trees sit in one band below it.
COLUMN = 1.4
COLUMNS = 248
LEFT = 1.0
TAP_ROW = 28.0
OUTER_ROW = 30.47
TOP_IN_TAP_ROW = 13
PADS = {"top": (1.4, 1.66), "bottom": (-0.41, -0.15)}
OPPOSITE = {"top": "bottom", "bottom": "top"}

# Switch band, from the bottom: gate tracks, substrate ties, switches, node tracks, VFB
GATES = ["S18B", "S18", "T4", "T4B", "T3", "T3B", "T2", "T2B", "T1", "T1B", "T0", "T0B"]
GATE_BOTTOM = 1.5
TIE_Y = 13.2
SWITCH_Y = 16.0
LEVEL_BOTTOM = 19.4
VFB_Y = 25.4
GUARD_YS = (24.4, 26.4)
TRACK = 0.3
WIRE = 0.3
RANGE_SWITCH_X = 169.0

# Metal4 lines over the rows, each as wide as the rows allow (bottom, top)
VSS_Y = 28.97
CX_Y = 30.77
VOUT_Y = 32.0
LINES = {"VSS": (28.12, 29.82), "VOUT": (31.5, 33.5)}
TIE_LINE = (12.95, 17.0)
STRAP_XS = [12.0, 96.0, 150.0, 250.0, 300.0]

# Capacitor units, common-centroid in one row: B is XCBOT, A XCTOP, C XCTOP12.
# Gaps that carry a via stack are widened so that its Metal5 and TopMetal1 pads keep
# the plates' wide-metal spacings.
PLATES = "BACBBCAB"
PLATE_NETS = {"B": ("VFB", "VSS"), "A": ("VFB", "VOUT"), "C": ("CX", "VOUT")}
PLATE = 40.8
PLATE_EDGE = 0.6
PLATE_INSET = 0.47
GAPS = [2.2, 0.8, 3.0, 2.6, 3.0, 0.8, 2.2]
TOP_SPACE = 1.64


def column_x(column):
    return LEFT + COLUMN * column


def pad_y(row, side):
    low, high = PADS[side]
    return row + (low + high) / 2


def chain(prefix, first, last, count):
    return [first] + [f"{prefix}_{index}" for index in range(1, count)] + [last]


def string_groups():
    """Groups of parallel units in string order, each with its row, columns and entry side."""
    ladder_a = [f"A{tap}" for tap in range(CODES - 1, -1, -1)] + ["AX1", "M0"]
    ladder_b = ["BX"] + [f"B{tap}" for tap in range(CODES - 1, -1, -1)]
    top = chain("TOP", "B0", "VOUT", TOP)

    # bottom string in the outer row, right to left from the VSS end
    segments = [(OUTER_ROW, BOTTOM, -1, "top", [(nodes, 1, False) for nodes in
                                                 pairs(chain("BOT", "VSS", "A31", BOTTOM))])]

    # tap row, left to right: 1.8 V ladder, middle string, 1.2 V ladder with a dummy after each step
    row = [(nodes, 3, False) for nodes in pairs(ladder_a)]
    row += [(nodes, 1, False) for nodes in pairs(chain("MID", "M0", "BX", MIDDLE))]
    row += [(nodes, 2, True) for nodes in pairs(ladder_b)]
    row += [(nodes, 1, False) for nodes in pairs(top)[:TOP_IN_TAP_ROW]]
    segments.append((TAP_ROW, 1, 1, "top", row))

    # rest of the top string back along the outer row
    rest = [(nodes, 1, False) for nodes in pairs(top)[TOP_IN_TAP_ROW:]]
    segments.append((OUTER_ROW, COLUMNS - 2, -1, "bottom", rest))

    groups, dummies = [], []
    for row_y, column, step, entry, items in segments:
        for nodes, count, dummy in items:
            columns = [column + step * index for index in range(count)]
            column += step * count
            groups.append({"row": row_y, "columns": columns, "entry": entry, "nodes": nodes,
                           "dummy": None})
            if dummy:
                groups[-1]["dummy"] = column
                dummies.append((row_y, column))
                column += step
            entry = OPPOSITE[entry]
    return groups, dummies


def pairs(nodes):
    return list(zip(nodes[:-1], nodes[1:]))


def draw_string(drawing):
    groups, dummies = string_groups()
    used = {(group["row"], column) for group in groups for column in group["columns"]}
    used |= set(dummies)
    for row in (TAP_ROW, OUTER_ROW):
        dummies += [(row, column) for column in range(COLUMNS) if (row, column) not in used]

    # place every unit and dummy, with the implants drawn through each row
    unit = drawing.pcell("rhigh", UNIT)
    for row, column in sorted(used | set(dummies)):
        drawing.place(unit, column_x(column), row)
    for row in (TAP_ROW, OUTER_ROW):
        right = column_x(COLUMNS - 1)
        for layer in ("pSD", "nSD"):
            drawing.box(layer, LEFT - 0.18, row - 0.61, right + 1.18, row + 1.86)
        drawing.box("EXTBlock", LEFT - 0.2, row - 0.61, right + 1.2, row + 1.86)
        drawing.box("SalBlock", LEFT - 0.2, row, right + 1.2, row + 1.25)

    # join each node's pads on the side where the two groups meet
    taps = {}
    for index, group in enumerate(groups):
        exit_side = OPPOSITE[group["entry"]]
        after = groups[index + 1] if index + 1 < len(groups) else None
        columns = list(group["columns"])
        if after and after["row"] == group["row"]:
            columns += after["columns"] + ([group["dummy"]] if group["dummy"] is not None else [])
        strip(drawing, group["row"], exit_side, columns)
        if index == 0 or groups[index - 1]["row"] != group["row"]:
            strip(drawing, group["row"], group["entry"], group["columns"])

        # note where the tree reaches each tap
        node = group["nodes"][1]
        if group["dummy"] is not None:
            taps[node] = (column_x(group["dummy"]) + 0.5, pad_y(group["row"], "bottom"))
        elif after and after["row"] == group["row"]:
            taps[node] = ((column_x(group["columns"][-1]) + column_x(after["columns"][0])) / 2 + 0.5,
                          pad_y(group["row"], exit_side))

    # take A31 into the dummy ahead of the ladder, where its tree reaches it
    first = next(group for group in groups if group["row"] == TAP_ROW)
    strip(drawing, TAP_ROW, first["entry"], [first["columns"][0] - 1] + first["columns"])
    taps[first["nodes"][0]] = (column_x(first["columns"][0]) - 0.2, pad_y(TAP_ROW, first["entry"]))

    # link the rows at both ends
    for column in (1, COLUMNS - 2):
        x = column_x(column)
        drawing.box("Metal1", x + 0.02, TAP_ROW + PADS["top"][0], x + 0.98, OUTER_ROW + PADS["bottom"][1])

    # short every dummy through Metal2, and tie those off the ladders to the VOUT line
    for row, column in dummies:
        x = column_x(column) + 0.5
        pad_via(drawing, x, pad_y(row, "bottom"))
        pad_via(drawing, x, pad_y(row, "top"))
        drawing.box("Metal2", x - WIRE / 2, pad_y(row, "bottom"), x + WIRE / 2, pad_y(row, "top"))
        if row == OUTER_ROW:
            drawing.via(x, pad_y(row, "top"), "Metal2", "Metal4")
            drawing.box("Metal3", x - 0.145, pad_y(row, "top") - 0.5, x + 0.145, pad_y(row, "top") + 0.145)
        elif column == COLUMNS - 1:
            drawing.box("Metal1", x - 0.48, TAP_ROW + PADS["top"][0], x + 0.48, OUTER_ROW + PADS["bottom"][1])

    taps = {node: place for node, place in taps.items() if node[0] in "AB" and node[1:].isdigit()}
    ends = {group["nodes"][0]: group for group in groups[:1]}
    ends[groups[-1]["nodes"][1]] = groups[-1]
    print(f"divider.py: {sum(len(group['columns']) for group in groups)} string units, "
          f"{len(dummies)} dummies, {len(taps)} taps")
    return taps, ends


def pad_via(drawing, x, y):
    """Via1 on a resistor pad, whose Metal1 is only 0.26 um tall."""
    drawing.square("Via1", x, y, CUT)
    drawing.square("Metal2", x, y, 0.4)


def strip(drawing, row, side, columns):
    low, high = PADS[side]
    drawing.box("Metal1", column_x(min(columns)) + 0.02, row + low, column_x(max(columns)) + 0.98, row + high)


def trailing_zeros(value):
    return (value & -value).bit_length() - 1


def tree_slots(letter, taps, out, root_gate):
    """Switches of one tap tree in order along the band, bit 0 at every other slot."""
    first = taps[f"{letter}{CODES - 1}"][0]
    pitch = (taps[f"{letter}0"][0] - first) / (2 * CODES - 2)
    slots = []
    for position in range(2 * CODES - 1):
        x = first + pitch * position
        if position % 2 == 0:
            bit, index = 0, CODES - 1 - position // 2
            assert abs(taps[f"{letter}{index}"][0] - x) < 1e-6, f"{letter}{index} is off its slot"
        else:
            gap = CODES - 2 - (position - 1) // 2
            bit = trailing_zeros(gap + 1) + 1
            index = gap >> bit
        if bit == 5:
            slots.append({"x": x, "drain": out, "gate": root_gate, "source": "VFB", "bit": bit})
            continue
        drain = f"{letter}{index}" if bit == 0 else f"{letter}{bit}_{index}"
        source = f"{letter}{bit + 1}_{index // 2}" if bit < 4 else out
        gate = f"T{bit}" if index % 2 else f"T{bit}B"
        slots.append({"x": x, "drain": drain, "gate": gate, "source": source, "bit": bit})
    return slots, pitch


def level(net):
    if net in ("L18", "L12"):
        return 5
    return int(net[1:].split("_")[0])


def draw_switches(drawing, taps):
    slots_a, pitch = tree_slots("A", taps, "L18", "S18")
    slots_b, _ = tree_slots("B", taps, "L12", "S18B")
    print(f"divider.py: tap trees at a {pitch:.2f} um slot pitch")
    slots = slots_a + slots_b
    slots.append({"x": RANGE_SWITCH_X + 0.98, "drain": "CX", "gate": "S18B", "source": "VFB", "bit": 6})
    switch = drawing.pcell("nmosHV", SWITCH)
    wide = drawing.pcell("nmosHV", RANGE_SWITCH)

    tracks = {net: VFB_Y if net == "VFB" else GATE_BOTTOM + (len(GATES) - 1 - GATES.index(net))
              for net in GATES + ["VFB"]}
    spans = {}

    def reach(net, x):
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))

    for slot in slots:
        x = slot["x"]
        origin = x - 0.98
        pin_y = SWITCH_Y + (1.0 if slot["bit"] == 6 else 0.25)
        drawing.place(wide if slot["bit"] == 6 else switch, origin, SWITCH_Y)

        # gate contact below the channel
        gate_x = origin + 0.565
        gate_y = SWITCH_Y - 0.6
        drawing.box("GatPoly", origin + 0.34, SWITCH_Y - 0.9, origin + 0.79, SWITCH_Y - 0.1)
        drawing.square("Cont", gate_x, gate_y, 0.16)
        drawing.via(gate_x, gate_y, "Metal1", "Metal2")
        gate_track = tracks[slot["gate"]]
        drawing.box("Metal2", gate_x - WIRE / 2, gate_track, gate_x + WIRE / 2, gate_y)
        drawing.via(gate_x, gate_track, "Metal2", "Metal3")
        reach(slot["gate"], gate_x)

        # drain and source up to their tracks, a leaf's drain up to its tap
        for net, pin_x in ((slot["drain"], x), (slot["source"], x - 0.83)):
            drawing.via(pin_x, pin_y, "Metal1", "Metal2")
            if net in taps:
                top = taps[net][1]
                pad_via(drawing, pin_x, top)
            elif net == "CX":
                top = CX_Y
                drawing.via(pin_x, top, "Metal2", "Metal4")
                drawing.box("Metal3", pin_x - 0.145, top - 0.5, pin_x + 0.145, top + 0.145)
            else:
                top = tracks[net] if net in tracks else LEVEL_BOTTOM + level(net) - 1
                drawing.via(pin_x, top, "Metal2", "Metal3")
                tracks[net] = top
                reach(net, pin_x)
            drawing.box("Metal2", pin_x - WIRE / 2, pin_y, pin_x + WIRE / 2, top)

    # thick oxide over the whole switch row
    left = min(slot["x"] for slot in slots) - 1.8
    right = max(slot["x"] for slot in slots) + 0.8
    drawing.box("ThickGateOx", left, SWITCH_Y - 1.24, right, SWITCH_Y + 2.4)
    print(f"divider.py: {len(slots)} switches from x {left:.1f} to {right:.1f} um")
    return tracks, spans


def draw_ties(drawing, drops, width):
    """Substrate ties under the switches, on their own VSS track."""
    tie = drawing.pcell("ptap1", {"w": f"{round(width - 2.0, 2)}u", "l": "0.6u"})
    drawing.place(tie, 1.0, TIE_Y - 0.3)
    drawing.box("Metal3", 0.0, TIE_LINE[0], width - 1.0, TIE_LINE[1])
    drawing.label("VSS", "Metal3", 0.0, TIE_LINE[0], 1.0, TIE_LINE[1])

    # tie vias clear of every gate drop
    x = 2.0
    count = 0
    while x < width - 2.0:
        if all(abs(x - drop) > 0.8 for drop in drops):
            drawing.via(x, TIE_Y, "Metal1", "Metal3")
            count += 1
            x += 4.0
        else:
            x += 0.35
    print(f"divider.py: {count} tie vias")


def draw_tracks(drawing, tracks, spans, right):
    for net, (low, high) in spans.items():
        y = tracks[net]
        if net in GATES or net == "VFB":
            low = 0.0
        if net == "VFB":
            high = right
        drawing.box("Metal3", low - 0.3, y - TRACK / 2, high + 0.3, y + TRACK / 2)
        if net in GATES or net == "VFB":
            drawing.label(net, "Metal3", 0.0, y - TRACK / 2, 1.0, y + TRACK / 2)

    # VSS guards beside VFB, strapped up to the quiet VSS line
    for y in GUARD_YS:
        drawing.box("Metal3", 0.0, y - TRACK / 2, right + 1.0, y + TRACK / 2)
    for x in STRAP_XS:
        drawing.box("Metal4", x - WIRE / 2, GUARD_YS[0], x + WIRE / 2, VSS_Y)
        for y in GUARD_YS:
            drawing.via(x, y, "Metal3", "Metal4")


def draw_plates(drawing):
    lefts = [0.8]
    for gap in GAPS:
        lefts.append(lefts[-1] + PLATE + 2 * PLATE_EDGE + gap)
    cell = drawing.pcell("cmim", {"w": f"{PLATE}u", "l": f"{PLATE}u"})
    for left in lefts:
        drawing.place(cell, left + PLATE_EDGE, PLATE_EDGE)
    width = PLATE + 2 * PLATE_EDGE
    top_plates = [(left + PLATE_EDGE + PLATE_INSET, left + width - PLATE_EDGE - PLATE_INSET)
                  for left in lefts]

    # bottom plates down to their Metal4 lines
    for kind, left in zip(PLATES, lefts):
        y = VSS_Y if PLATE_NETS[kind][1] == "VSS" else VOUT_Y
        x = left + PLATE_EDGE + 1.0
        while x < left + PLATE_EDGE + PLATE - 1.0:
            drawing.square("Via4", x, y, CUT)
            x += 2.0

    # VFB stacks in the gaps between two VFB plates, bridged on TopMetal1
    stack = drawing.pcell("via_stack", {"b_layer": "Metal3", "t_layer": "TopMetal1"})
    vfb_xs = []
    for index in range(len(PLATES) - 1):
        if PLATES[index] != "C" and PLATES[index + 1] != "C" and GAPS[index] > 2.0:
            x = lefts[index] + width + GAPS[index] / 2
            drawing.place(stack, x, VFB_Y)
            drawing.box("TopMetal1", top_plates[index][1], VFB_Y - 1.0, top_plates[index + 1][0], VFB_Y + 1.0)
            vfb_xs.append(x)

    # CX stacks beside the two CX plates, as near to them as Metal5 spacing allows
    stack = drawing.pcell("via_stack", {"b_layer": "Metal4", "t_layer": "TopMetal1"})
    cx_xs = []
    for index, kind in enumerate(PLATES):
        if kind != "C":
            continue
        if index + 1 < len(PLATES) and GAPS[index] > 2.0:
            x = lefts[index] + width + PLATE_EDGE + 0.35 + 0.1
            assert x + 0.82 + TOP_SPACE <= top_plates[index + 1][0], "CX stack too near a VFB plate"
            drawing.box("TopMetal1", top_plates[index][1] - 1.0, CX_Y - 0.82, x + 0.82, CX_Y + 0.82)
        else:
            x = lefts[index] - PLATE_EDGE - 0.35 - 0.1
            assert x - 0.82 - TOP_SPACE >= top_plates[index - 1][1], "CX stack too near a VFB plate"
            drawing.box("TopMetal1", x - 0.82, CX_Y - 0.82, top_plates[index][0] + 1.0, CX_Y + 0.82)
        drawing.place(stack, x, CX_Y)
        cx_xs.append(x)
    drawing.box("Metal4", min(cx_xs), CX_Y - 0.3, max(cx_xs), CX_Y + 0.3)
    print(f"divider.py: {len(PLATES)} plates {PLATES}, VFB stacks at {[round(x, 1) for x in vfb_xs]}, "
          f"CX stacks at {[round(x, 1) for x in cx_xs]}")
    return lefts[-1] + width, max(vfb_xs)


def draw_ends(drawing, ends, right):
    """Quiet VSS and VOUT lines on Metal4, with the string's two ends."""
    for net, (bottom, top) in LINES.items():
        drawing.box("Metal4", 0.0, bottom, right, top)
        drawing.label(net, "Metal4", 0.0, bottom, 1.0, top)

    for net, group in ends.items():
        side = group["entry"] if net == "VSS" else OPPOSITE[group["entry"]]
        column = group["columns"][0]
        x, y = column_x(column) + 0.5, pad_y(group["row"], side)
        if net == "VSS":
            pad_via(drawing, x, y)
            drawing.via(x, y, "Metal2", "Metal3")
            drawing.box("Metal3", x - 0.145, VSS_Y, x + 0.145, y)
            drawing.via(x, VSS_Y, "Metal3", "Metal4")
        else:
            assert abs(y - VOUT_Y) < 0.2, "the string's VOUT end is off the VOUT line"
            pad_via(drawing, x, y)
            drawing.via(x, y, "Metal2", "Metal4")
            drawing.box("Metal3", x - 0.145, y - 0.5, x + 0.145, y + 0.145)


def main():
    drawing = Drawing("divider")
    print("divider.py: placing the string")
    taps, ends = draw_string(drawing)

    print("divider.py: placing the tap trees and range switches")
    tracks, spans = draw_switches(drawing, taps)

    print("divider.py: placing the capacitor units")
    right, vfb_right = draw_plates(drawing)
    draw_ties(drawing, gate_drops(drawing), right)
    draw_tracks(drawing, tracks, spans, vfb_right)
    draw_ends(drawing, ends, right)

    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    drawing.layout.write(str(OUTPUT))
    box = drawing.top.dbbox()
    print(f"divider.py: wrote {OUTPUT.relative_to(ROOT)}, {box.width():.1f} x {box.height():.1f} um, "
          f"{box.width() * box.height():.0f} um2")


def gate_drops(drawing):
    """x of every Metal2 drop that crosses the tie strip."""
    region = drawing.shapes(drawing.top, "Metal2")
    return [box.center().x for box in region if box.bottom <= TIE_Y <= box.top]


if __name__ == "__main__":
    main()
