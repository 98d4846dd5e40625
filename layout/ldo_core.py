# Regulating core layout

from pathlib import Path

from kit import CUT, PAD, SIZES, Drawing, db

ROOT = Path(__file__).resolve().parent.parent

CIRCUITS = ["ldo_core", "ota", "follower", "pass_array", "iloop_gi"]
OUTPUT = ROOT / "build/gds/ldo_core.gds"
PORTS = "VIN VSS VOUT VFB VREF HOLD_B E VBN VBNC VBP VBPC SENSE HP GIN GREF LIN LREF".split()

# Row from left to right. NAME:k/n is piece k of a device split n ways, and
# DP/DN are shorted PMOS and NMOS dummies (finger width, length).
ROW = """
XOTA.XMT1 XOTA.XMT2 XOTA.XMT3 XOTA.XML XOTA.XRL
DP:10u:2u XOTA.XM1:1/2 XOTA.XM2:1/2 XOTA.XM2:2/2 XOTA.XM1:2/2 DP:10u:2u
DN:2u:2u XOTA.XM5:1/2 XOTA.XM6:1/2 XOTA.XM6:2/2 XOTA.XM5:2/2 DN:2u:2u
XOTA.XM7 XOTA.XM8
DP:4u:2u XOTA.XM9:1/2 XOTA.XM10:1/2 XOTA.XM10:2/2 XOTA.XM9:2/2 DP:4u:2u
DP:4u:1u XOTA.XM9C:1/2 XOTA.XM10C:1/2 XOTA.XM10C:2/2 XOTA.XM9C:2/2 DP:4u:1u
XOTA.XRC
XOTA.XMR1 XOTA.XMR2 XOTA.XMR3 XOTA.XRE XOTA.XCE XOTA.XRD XOTA.XCD
XFOL.XMF1 XFOL.XMF2 XFOL.XMH2 XFOL.XMF3 XFOL.XMF4 XFOL.XMH3 XFOL.XMH4
XFOL.XMC1 XFOL.XMC2 XFOL.XMH0 XFOL.XMH1 XFOL.XRH1 XFOL.XRH2 XFOL.XRM1 XFOL.XRM2
XPASS.XMP1 XPASS.XMP2 XPASS.XMP3 XPASS.XMP4 XPASS.XMP5
XPASS.XMP6 XPASS.XMP7 XPASS.XMP8 XPASS.XMP9 XPASS.XMP10
XPASS.XMS1 XGI.XRS
XPASS.XMP11 XPASS.XMP12 XPASS.XMP13 XPASS.XMP14 XPASS.XMP15
XPASS.XMP16 XPASS.XMP17 XPASS.XMP18 XPASS.XMP19 XPASS.XMP20
XGI.XCFI:1/4 XGI.XCFI:2/4 XGI.XCFI:3/4 XGI.XCFI:4/4 XGI.XRFI
DN:10u:1u XGI.XMG1:1/2 XGI.XMG2:1/2 XGI.XMG2:2/2 XGI.XMG1:2/2 DN:10u:1u
XGI.XMG3 XGI.XMG4 XGI.XRG
DP:1u:2u XGI.XMG5 XGI.XMG7 XGI.XMG8 XGI.XMG6 DP:1u:2u
XGI.XMX1 XGI.XRX
DN:2u:1u XGI.XMN1 XGI.XMN2 DN:2u:1u
XGI.XMN3 XGI.XMN4 XGI.XRN
DP:4u:1u XGI.XMP1 XGI.XMP2 DP:4u:1u
XGI.XMP3 XGI.XMP4 XGI.XRP
DP:2u:4u XGI.XMS1 XGI.XMS2 XGI.XMS3 XGI.XMS7 DP:2u:4u
DN:2u:4u XGI.XMS4 XGI.XMS5 XGI.XMS6 XGI.XMS8 DN:2u:4u
XGI.XRZ XGI.XCL XGI.XMB
""".split()

# Channel tracks from the bottom, then the other nets in name order. NET:n is
# a guard track tied to NET over the span of the nets that it separates.
WIDE = {"VSS": 4.0, "VOUT": 12.0, "VIN": 12.0}
FIRST = ["VSS", "VFB", "VSS:1", "VREF", "VSS:2", "TAIL", "SENSE", "VOUT", "VIN", "VBP", "G", "E",
         "VIN:1"]
GUARDS = {"VSS:1": ["VFB", "VREF"], "VSS:2": ["VFB", "VREF"], "VIN:1": ["VBP", "G", "E"]}
SHIELDED = ["VBP", "G", "E"]

# Gate drops run between two lines of a quiet net. VFB and VREF see the OTA's
# tail through the input pair's gates. VBP must follow VIN and VBN must follow
# VSS at 1 MHz, or the tail and folding currents carry the ripple.
DROP_SHIELDS = {"VFB": "VSS", "VREF": "VSS", "VBP": "VIN", "VBN": "VSS"}
JOG = 1.2
SHIELD_PITCH = 0.9
PLATE_SPACE = 0.3

# Bias drops cross the other tracks on Metal2, between a Metal1 floor and a
# Metal3 cover tied to their quiet net, up to their own track.
COAXED = ["VBP", "VBN"]

GAP = 3.0
TRACK = 0.4
PITCH = 1.0
MODELS = {"sg13_hv_pmos": "pmosHV", "sg13_hv_nmos": "nmosHV", "rhigh": "rhigh", "rppd": "rppd",
          "cap_cmim": "cmim"}


def read_subcircuits():
    subcircuits = {}
    for name in CIRCUITS:
        current = None
        for line in (ROOT / "circuits" / f"{name}.sp").read_text().splitlines():
            line = line.split(";")[0].strip()
            words = line.split()
            if not words or line.startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                current = subcircuits.setdefault(words[1], {"pins": words[2:], "lines": []})
            elif words[0].lower() == ".ends":
                current = None
            elif current is not None:
                current["lines"].append(words)
    return subcircuits


def flatten(subcircuits):
    devices = {}
    for words in subcircuits["ldo_core"]["lines"]:
        if not words[0].upper().startswith("X"):
            continue
        instance, child = words[0], words[-1]
        body = subcircuits[child]
        nets = dict(zip(body["pins"], words[1:-1]))
        for line in body["lines"]:
            params = dict(word.split("=") for word in line if "=" in word)
            terms = [word for word in line[1:] if "=" not in word]
            model = terms.pop()
            devices[f"{instance}.{line[0]}"] = {
                "model": model,
                "nets": [nets.get(net, f"{instance}.{net}") for net in terms],
                "params": params,
            }
    return devices


def microns(text):
    scale = {"u": 1.0, "n": 1e-3, "m": 1e3}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text) * 1e6


def number(value):
    return f"{round(value, 3):g}u"


def expand_row(devices):
    items = []
    listed = set()
    for entry in ROW:
        if entry.startswith(("DP:", "DN:")):
            kind, width, length = entry.split(":")
            net = "VIN" if kind == "DP" else "VSS"
            model = "sg13_hv_pmos" if kind == "DP" else "sg13_hv_nmos"
            items.append({"name": "dummy", "model": model, "nets": [net] * 4,
                          "params": {"w": width, "l": length, "ng": "1"}})
            continue
        name, _, piece = entry.partition(":")
        if name not in devices:
            print(f"ldo_core.py: {name} is no longer in the netlists, skipped")
            continue
        device = devices[name]
        listed.add(name)
        params = dict(device["params"])
        if piece and device["model"] == "cap_cmim":
            side = int(piece.split("/")[1]) ** 0.5
            params["w"] = number(microns(params["w"]) / side)
            params["l"] = number(microns(params["l"]) / side)
        elif piece:
            count = int(piece.split("/")[1])
            params["w"] = number(microns(params["w"]) / count)
            params["ng"] = str(int(params["ng"]) // count)
        items.append({"name": entry, "model": device["model"], "nets": device["nets"],
                      "params": params})
    for name, device in devices.items():
        if name not in listed:
            print(f"ldo_core.py: {name} is not in the row, placed at its end")
            items.append({"name": name, **device})
    return items


def draw_mos(drawing, item, x0):
    model = item["model"]
    pmos = model == "sg13_hv_pmos"
    drain, gate, source, bulk = item["nets"]
    params = {key: item["params"][key] for key in ("w", "l", "ng")}
    cell = drawing.pcell("pmosHV" if pmos else "nmosHV", params)
    activ = max(drawing.shapes(cell, "Activ"), key=lambda b: b.width() * b.height())
    poly = drawing.shapes(cell, "GatPoly")
    strips = sorted(drawing.shapes(cell, "Metal1"), key=lambda b: b.left)

    # tap row under the device, reached left of it
    x = x0 + 2.0 - activ.left
    tap_left = x0
    tap_right = x + activ.right + 0.3
    tap = drawing.pcell("ntap1" if pmos else "ptap1", {"w": number(tap_right - tap_left), "l": "1u"})
    tap_y = activ.bottom - 2.4
    drawing.place(tap, tap_left, tap_y)
    drawing.place(cell, x, 0)
    pins = [(tap_left + 0.6, tap_y + 0.5, bulk)]

    # strips to the channel, sources on even strips
    middle = (activ.bottom + activ.top) / 2
    for index, strip in enumerate(strips):
        pins.append((x + strip.center().x, middle, source if index % 2 == 0 else drain))

    # gate bar over the fingers with its contact beyond the last strip
    poly_top = max(b.top for b in poly)
    bar_bottom, bar_top = poly_top, poly_top + 0.6
    bar_right = x + activ.right + 1.0
    drawing.box("GatPoly", x + min(b.left for b in poly), bar_bottom, bar_right, bar_top)
    contact_x = bar_right - 0.3
    contact_y = (bar_bottom + bar_top) / 2
    drawing.square("Cont", contact_x, contact_y, 0.16)
    pins.append((contact_x, contact_y, gate))

    # wells and thick oxide around device, bar and tap
    outline = db.DBox(tap_left - 0.3, tap_y - 0.3, bar_right + 0.3, bar_top + 0.3)
    drawing.box("ThickGateOx", x + activ.left - 0.62, activ.bottom - 0.62, bar_right + 0.3, outline.top)
    if pmos:
        drawing.box("NWell", outline.left, outline.bottom, outline.right + 0.4, outline.top + 0.4)
    return pins, outline.right + 0.4


def draw_resistor(drawing, item, x0):
    first, second, _ = item["nets"]
    width = microns(item["params"]["w"])
    length = microns(item["params"]["l"])
    effective = width - 0.04 if item["model"] == "rhigh" else width + 0.006

    # Bend so that the kit's model gives the schematic's value, 2/1.85 weff + ps a bend,
    # while LVS, which counts 2 w + ps a bend, stays within 0.9 %.
    model_bend = 2 / 1.85 * effective + 0.18
    lvs_bend = 2 * width + 0.18
    most = int(0.009 * length / (lvs_bend - model_bend))
    bends = min(most, round(length / 30))
    bends -= 1 - bends % 2
    if bends < 1:
        bends = 0 if width >= 1.0 else 1
    bend = max(model_bend, lvs_bend - 0.009 * length / max(bends, 1))
    stripe = round((length - bends * bend) / (bends + 1), 2)
    params = {"w": item["params"]["w"], "l": number(stripe), "b": str(bends)}
    cell = drawing.pcell(MODELS[item["model"]], params)
    box = drawing.bbox(cell)
    x = x0 - box.left
    drawing.place(cell, x, 0)

    # take a straight resistor's ends from opposite corners of its pads
    ends = sorted(drawing.shapes(cell, "Metal1"), key=lambda b: (b.left, b.bottom))
    if bends == 0:
        pins = [(x + ends[0].left + 0.3, ends[0].center().y, first),
                (x + ends[-1].right - 0.3, ends[-1].center().y, second)]
    else:
        pins = [(x + ends[0].center().x, ends[0].center().y, first),
                (x + ends[-1].center().x, ends[-1].center().y, second)]
    return pins, x + box.right


def draw_capacitor(drawing, item, x0):
    top_net, bottom_net = item["nets"]
    cell = drawing.pcell("cmim", {"w": item["params"]["w"], "l": item["params"]["l"]})
    box = drawing.bbox(cell)
    x = x0 - box.left
    drawing.place(cell, x, 0)
    plate = drawing.shapes(cell, "TopMetal1")[0]
    tab_y = box.top + 3.0

    # bottom plate tab on Metal5, top plate tab on TopMetal1, both down to Metal3
    left = x + box.left + 1.5
    drawing.box("Metal5", left - 0.5, box.top - 0.5, left + 0.5, tab_y + 0.5)
    drawing.place(drawing.pcell("via_stack", {"b_layer": "Metal3", "t_layer": "Metal5"}), left, tab_y)
    right = x + plate.right - 1.2
    drawing.box("TopMetal1", right - 0.82, plate.top - 0.5, right + 0.82, tab_y + 0.82)
    drawing.place(drawing.pcell("via_stack", {"b_layer": "Metal3", "t_layer": "TopMetal1"}), right, tab_y)
    pins = [(left, tab_y, bottom_net), (right, tab_y, top_net)]
    return pins, x + box.right


def main():
    devices = flatten(read_subcircuits())
    items = expand_row(devices)
    drawing = Drawing("ldo_core")

    # place the row
    pins = []
    x = 0.0
    for item in items:
        model = item["model"]
        if model.startswith("sg13_hv"):
            placed, right = draw_mos(drawing, item, x)
            kind = ["mos"] * (len(placed) - 1) + ["gate"]
        elif model == "cap_cmim":
            placed, right = draw_capacitor(drawing, item, x)
            kind = "cap"
        else:
            placed, right = draw_resistor(drawing, item, x)
            kind = "res"
        kinds = kind if isinstance(kind, list) else [kind] * len(placed)
        pins += [(px, py, net, pin_kind) for (px, py, net), pin_kind in zip(placed, kinds)]
        x = right + GAP
        print(f"ldo_core.py: placed {item['name']} {model} {item['params']}")

    # assign tracks above the tallest device
    top = drawing.top.dbbox().top + 3.0
    nets = sorted({pin[2] for pin in pins} | set(PORTS) | set(GUARDS),
                  key=lambda net: (FIRST.index(net) if net in FIRST else len(FIRST), net))
    tracks = {}
    y = top
    for net in nets:
        width = WIDE.get(net, TRACK)
        tracks[net] = (y + width / 2, width)
        y += width + PITCH - TRACK
    right_edge = x
    shields = []

    # move shielded gate drops clear of the device, on Metal1
    for index, (px, py, net, kind) in enumerate(pins):
        if kind == "gate" and net in DROP_SHIELDS:
            drawing.box("Metal1", px - PAD / 2, py - SIZES["Metal1"] / 2, px + JOG + PAD / 2,
                        py + SIZES["Metal1"] / 2)
            pins[index] = (px + JOG, py, net, "coax" if net in COAXED else "mos")
            shields.append((px + JOG, py, net))

    # draw each track over the span of its pins
    extents = {}
    for net, (ty, width) in tracks.items():
        owners = GUARDS.get(net, [net])
        xs = [pin[0] for pin in pins if pin[2] in owners] or [0.0]
        left, right = min(xs) - 1.0, max(xs) + 1.0
        if net in GUARDS:
            left, right = left - 1.0, right + 1.0
        if net in WIDE:
            left, right = 0.0, right_edge
        extents[net] = (left, right)
        drawing.box("Metal4", left, ty - width / 2, right, ty + width / 2)
        if net in PORTS:
            drawing.label(net, "Metal4", left, ty - width / 2, left + 1.0, ty + width / 2)

    # cover VBP, G and E with a Metal5 sheet tied to the VIN track and its guard,
    # so that their wiring couples to VIN rather than to VSS
    vin_y, vin_width = tracks["VIN"]
    guard_y, _ = tracks["VIN:1"]
    spans = [pin[0] for pin in pins if pin[2] in SHIELDED]
    left, right = min(spans) - 2.0, max(spans) + 2.0
    drawing.box("Metal5", left, vin_y - vin_width / 2 + 1.0, right, guard_y + 0.5)
    for index in range(int((right - left) / 5.0)):
        drawing.square("Via4", left + 2.5 + 5.0 * index, vin_y, CUT)
        drawing.square("Via4", left + 2.5 + 5.0 * index, guard_y, CUT)

    # lay a Metal3 plate from the VIN track under VBP, G and E, open where other drops pass
    bottom, top_edge = vin_y + vin_width / 2 - 0.8, tracks["VIN:1"][0] - TRACK / 2 - 0.2
    plate = db.Region(db.DBox(left, bottom, right, top_edge).to_itype(drawing.layout.dbu))
    for px, py, net, kind in pins:
        if net != "VIN" and min(py, tracks[net][0]) < top_edge and tracks[net][0] > bottom:
            half = PAD / 2 + PLATE_SPACE
            if kind == "coax" and DROP_SHIELDS[net] != "VIN":
                half += SHIELD_PITCH
            opening = db.DBox(px - half, bottom, px + half, top_edge)
            plate -= db.Region(opening.to_itype(drawing.layout.dbu))
    for piece in plate.each():
        box = piece.bbox().to_dtype(drawing.layout.dbu)
        if box.width() < 0.6:
            continue
        drawing.box("Metal3", box.left, box.bottom, box.right, box.top)
        for index in range(int((box.width() - 0.6) / 2.0) + 1):
            drawing.via(box.left + 0.3 + 2.0 * index, bottom + 0.3, "Metal3", "Metal4")

    # flank each shielded drop up to the first guard above its track, or close it in a coax
    for px, py, net in shields:
        quiet = DROP_SHIELDS[net]
        family = [name for name in tracks if name.split(":")[0] == quiet]
        ty, _ = tracks[net]
        low, high = px - SHIELD_PITCH - PAD / 2, px + SHIELD_PITCH + PAD / 2
        plate_bottom = py + 0.6
        if net not in COAXED:
            above = [tracks[name][0] for name in family if tracks[name][0] > ty]
            top_edge = min(above) if above else max(tracks[name][0] for name in family)
            for side in (-SHIELD_PITCH, SHIELD_PITCH):
                sx = px + side
                drawing.box("Metal3", sx - PAD / 2, py - 1.0, sx + PAD / 2, top_edge + PAD / 2)
                for name in family:
                    if tracks[name][0] <= top_edge and extents[name][0] < sx < extents[name][1]:
                        drawing.via(sx, tracks[name][0], "Metal3", "Metal4")

            # lay a Metal2 plate under the drop up to the quiet track below its own
            plate_top = max(tracks[name][0] for name in family if tracks[name][0] < ty)
            drawing.box("Metal2", low, plate_bottom, high, plate_top)
            for index in range(int((plate_top - plate_bottom - 0.4) / 5.0) + 1):
                for side in (-SHIELD_PITCH, SHIELD_PITCH):
                    drawing.square("Via2", px + side, plate_bottom + 0.3 + 5.0 * index, CUT)
            continue

        # close the coax with a Metal1 floor, Metal2 walls and a Metal3 cover
        cover_top = ty - 0.7
        drawing.box("Metal1", low, plate_bottom, high, cover_top)
        drawing.box("Metal3", low, py - 1.0, high, cover_top)
        for side in (-SHIELD_PITCH, SHIELD_PITCH):
            sx = px + side
            drawing.box("Metal2", sx - PAD / 2, plate_bottom, sx + PAD / 2, cover_top)
            for index in range(int((cover_top - plate_bottom - 0.4) / 5.0) + 1):
                drawing.square("Via1", sx, plate_bottom + 0.3 + 5.0 * index, CUT)
                drawing.square("Via2", sx, plate_bottom + 0.3 + 5.0 * index, CUT)
            for name in family:
                if tracks[name][0] < cover_top - 0.3 and extents[name][0] < sx < extents[name][1]:
                    drawing.via(sx, tracks[name][0], "Metal3", "Metal4")

        # run the drop on Metal2 inside the coax, up to its own track
        # The Metal3 landing reaches up past the via to meet the kit's minimum Metal3 area.
        drawing.via(px, py, "Metal1", "Metal2")
        drawing.box("Metal2", px - 0.15, py, px + 0.15, ty)
        drawing.via(px, ty, "Metal2", "Metal4")
        drawing.box("Metal3", px - PAD / 2, ty - PAD / 2, px + PAD / 2, ty + 0.45)

    # double the supply and output tracks on TopMetal1 for the limit's 60 mA
    vout_y, vout_width = tracks["VOUT"]
    straps = [(vout_y - vout_width / 2, vout_y + vout_width / 2 - 1.0),
              (vin_y - vin_width / 2 + 1.0, vin_y + vin_width / 2)]
    stack = drawing.pcell("via_stack", {"b_layer": "Metal4", "t_layer": "TopMetal1"})
    for bottom, top_edge in straps:
        drawing.box("TopMetal1", 0.0, bottom, right_edge, top_edge)
        for index in range(int(right_edge / 10.0)):
            for row in (bottom + 1.5, top_edge - 1.5):
                drawing.place(stack, 5.0 + 10.0 * index, row)

    # run each pin up to its track on Metal3
    for px, py, net, kind in pins:
        ty, _ = tracks[net]
        if kind == "coax":
            continue
        if kind == "cap":
            drawing.via(px, ty, "Metal3", "Metal4")
        else:
            drawing.via(px, py, "Metal1", "Metal3")
            drawing.via(px, ty, "Metal3", "Metal4")
        drawing.box("Metal3", px - PAD / 2, py - PAD / 2, px + PAD / 2, ty + PAD / 2)

    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    drawing.layout.write(str(OUTPUT))
    box = drawing.top.dbbox()
    print(f"ldo_core.py: wrote {OUTPUT.relative_to(ROOT)}, {len(items)} devices, "
          f"{box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main()
