"""Measure two of IHP SG13G2's layout rules on a built GDS: LU.b and the wide-metal spacings.

The kit's own deck (libs.tech/klayout/tech/drc) runs these rules only outside its precheck mode, and
measures them more loosely than the rules read, so the project measures them itself on the top cell,
flattened:

LU.b  Every part of an N+ active area in the P substrate lies within 20 um of a substrate tie.
      Layers as the kit derives them (ihp-sg13g2.drc): pwell = layout extent - PWell.block - NWell
      - the 1 nm rim of DigiSub; N+ = Activ - (pSD + nSD.block), inside pwell; tie (ptap) = Activ and
      pSD, inside pwell. The distance is Euclidean: the ties grow by a 64-gon of radius 20 um with its
      corners on the circle, exact along the axes and the diagonals, and at most 24 nm short between
      them. What of N+ lies outside the grown ties is a violation; the figure is the number of separate
      pieces. (The kit's deck grows the ties in octagon steps, which reach up to 8% further off the
      axes, and flags an N+ area only if no part of it lies within reach.)
M1.e  0.22 um space beside a Metal1 line wider than 0.30 um, over a parallel run above 1 um.
Mn.e  0.24 um on Metal2 to Metal5 beside a line wider than 0.39 um, run above 1 um.
M1.f, Mn.f  0.60 um beside a line wider than 10 um, run above 10 um.
TM2.bR  5 um on TopMetal2 beside a line wider than 5 um (not under IND), run above 50 um.
      As in the kit's deck, a line is wide where the metal survives an opening by half the width
      (so exactly 0.30 um is not wide), a run is the projection of one edge on the other and must
      exceed the length by 1 nm, and space under the limit is a violation (exactly at it passes).
      Unlike the deck's shielded separation between the metal and its wide part, which misses two
      wide lines facing each other, every facing pair of metal edges under the limit is found once
      (space check, shielded by all the metal), and counts where either edge runs along one edge of
      a wide line for more than the run. Figures are counts of such edge pairs, summed over the
      layers of the rule.

Only drawing datatypes count (x/0), as in the kit's deck; fill (x/22) does not.

    python -m mast_quiet.kit_rules GDS [--cell TOP] [--netlist $SIGNOFF_NETLIST]

prints one 'name = integer' line per figure on stdout, progress on stderr, and exits 2 without a
figure when the file is missing or not a layout, has no single top cell, or lacks Activ or Metal1,
or when the netlist given defines no subcircuit of the measured cell's name.
"""

import argparse
import math
import os
import sys

# IHP SG13G2 layer and datatype, from the kit's sg13g2.lyp and layers_def.drc
LAYERS = {
    "Activ": (1, 0),
    "pSD": (14, 0),
    "nSD.block": (7, 21),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "DigiSub": (60, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
    "IND": (27, 0),
}

# a layout without these is not a built circuit, so it is an error, not zero
REQUIRED = ("Activ", "Metal1")

# LU.b, from the kit's sg13g2_tech_default.json
LU_B_UM = 20.0
CIRCLE_POINTS = 64  # a multiple of 8: corners on the axes and the diagonals

# (figure, layers, space limit, width a line must exceed, run it must exceed, exempt layer), in um;
# from sg13g2_tech_default.json (M1_e, Mn_e, M1_f, Mn_f, TM2_bR)
METAL_RULES = (
    ("m1_wide_space_violations", ("Metal1",), 0.22, 0.30, 1.0, None),
    ("mx_wide_space_violations", ("Metal2", "Metal3", "Metal4", "Metal5"), 0.24, 0.39, 1.0, None),
    ("m1_very_wide_space_violations", ("Metal1",), 0.60, 10.0, 10.0, None),
    ("mx_very_wide_space_violations", ("Metal2", "Metal3", "Metal4", "Metal5"), 0.60, 10.0, 10.0, None),
    ("tm2_wide_space_violations", ("TopMetal2",), 5.0, 5.0, 50.0, "IND"),
)

# violations listed on stderr, each rule and layer
MAX_LISTED = 20

FIGURES = ("lu_b_violations",) + tuple(rule[0] for rule in METAL_RULES)


class KitRulesError(Exception):
    """The layout can't be measured: no figure may be printed."""


def progress(message):
    # no '=' on stderr (klayout's messages hold 'position=98'), so nothing there reads as a figure
    print(f"kit_rules: {message}".replace("=", ": "), file=sys.stderr, flush=True)


def _db():
    try:
        import klayout.db as db
    except ImportError as error:
        raise KitRulesError(
            f"no klayout module in {sys.executable} ({error}); install requirements.txt or run under $PYTHON_EXE"
        ) from error
    return db


def load(path, cell=None):
    """Read the layout and return (layout, top cell). Raises KitRulesError."""
    db = _db()
    if not os.path.isfile(path):
        raise KitRulesError(f"no such file: {path}")
    with open(path, "rb") as handle:
        head = handle.read(16)
    # GDSII opens with a HEADER record (length 6, type 0x0002), OASIS with its magic bytes
    if not (head[:4] == b"\x00\x06\x00\x02" or head.startswith(b"%SEMI-OASIS")):
        raise KitRulesError(f"not a GDS or OASIS file: {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:  # klayout raises RuntimeError with the reader's message
        raise KitRulesError(f"cannot read {path}: {error}") from error
    if cell is not None:
        top = layout.cell(cell)
        if top is None:
            raise KitRulesError(f"no cell named {cell} in {path}")
        return layout, top
    tops = layout.top_cells()
    if not tops:
        raise KitRulesError(f"no top cell in {path}")
    if len(tops) > 1:
        names = ", ".join(sorted(c.name for c in tops))
        raise KitRulesError(f"{len(tops)} top cells in {path} ({names}); name one with --cell")
    return layout, tops[0]


def flat_layers(layout, top):
    """Every layer of LAYERS as a flat, merged Region of the top cell. Raises KitRulesError."""
    db = _db()
    regions = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
        region.merge()
        regions[name] = region
        progress(f"{name} {layer}/{datatype}: {region.count()} polygons")
    missing = [name for name in REQUIRED if regions[name].is_empty()]
    if missing:
        raise KitRulesError(f"cell {top.name} has no {' and no '.join(missing)}: not a built layout")
    return regions


def _um(layout, value):
    return int(round(value / layout.dbu))


def lu_b_violations(layout, top, regions):
    """Number of separate pieces of N+ in pwell farther than LU_B_UM from every ptap."""
    db = _db()
    chip = db.Region(top.bbox())
    digisub = regions["DigiSub"]
    digisub_rim = digisub - digisub.sized(-max(1, _um(layout, 0.001)))  # the kit's 1 nm rim
    pwell = chip - regions["PWell.block"] - regions["NWell"] - digisub_rim
    activ = regions["Activ"]
    nactiv = activ - (regions["pSD"] + regions["nSD.block"])
    nact_fet = nactiv & pwell
    ptap = (activ & regions["pSD"]) & pwell
    progress(f"LU.b: {nact_fet.count()} N+ areas in pwell, {ptap.count()} substrate ties")
    if nact_fet.is_empty():
        return 0
    if ptap.is_empty():
        far = nact_fet
    else:
        radius = _um(layout, LU_B_UM)
        circle = db.Polygon(
            [
                db.Point(
                    round(radius * math.cos(2 * math.pi * i / CIRCLE_POINTS)),
                    round(radius * math.sin(2 * math.pi * i / CIRCLE_POINTS)),
                )
                for i in range(CIRCLE_POINTS)
            ]
        )
        reach = ptap.minkowski_sum(circle)
        reach.merge()
        far = nact_fet - reach
    far.merge()
    for polygon in list(far.each())[:MAX_LISTED]:
        box = polygon.bbox()
        progress(
            f"LU.b violation: N+ beyond {LU_B_UM:g} um of a tie, box "
            f"({box.left * layout.dbu:.3f}, {box.bottom * layout.dbu:.3f}) to "
            f"({box.right * layout.dbu:.3f}, {box.top * layout.dbu:.3f}) um"
        )
    if far.count() > MAX_LISTED:
        progress(f"and {far.count() - MAX_LISTED} more such N+ pieces")
    return far.count()


def _line(edge):
    """(line, t1, t2, scale): the line an edge lies on, its ends along the line and the length of a unit of t."""
    dx = edge.p2.x - edge.p1.x
    dy = edge.p2.y - edge.p1.y
    divisor = math.gcd(dx, dy) or 1
    dx, dy = dx // divisor, dy // divisor
    if dx < 0 or (dx == 0 and dy < 0):
        dx, dy = -dx, -dy
    offset = dy * edge.p1.x - dx * edge.p1.y
    t1 = dx * edge.p1.x + dy * edge.p1.y
    t2 = dx * edge.p2.x + dy * edge.p2.y
    return (dx, dy, offset), min(t1, t2), max(t1, t2), math.hypot(dx, dy)


def _along_wide(index, edge):
    """The longest stretch of edge that runs along one edge of a wide line, in dbu."""
    line, t1, t2, scale = _line(edge)
    longest = 0
    for a, b in index.get(line, ()):
        longest = max(longest, min(b, t2) - max(a, t1))
    return longest / scale


def wide_space_violations(layout, metal, exempt, space_um, width_um, run_um):
    """Facing edge pairs of metal closer than space_um, along a wide line for a run above run_um.

    Candidates come from the space check of all the metal (shielded, projection metrics, the run
    over the whole facing edges); one counts where a stretch of either edge that lies on one edge
    of a wide line is longer than the run. The wide line's edges inside the metal, where the
    opening cut off a narrow branch, lie on no edge of the metal and so are never met.
    """
    db = _db()
    if metal.is_empty():
        return 0
    half = _um(layout, width_um) // 2
    # the kit's selection: what survives an opening by half the width is wider than width_um
    candidates_for_wide = metal if exempt is None else metal - exempt
    wide = candidates_for_wide.sized(-half).sized(half)
    if wide.is_empty():
        return 0
    min_run = _um(layout, run_um) + _um(layout, 0.001)
    pairs = metal.space_check(_um(layout, space_um), False, db.Metrics.Projection, None, min_run, None)
    if pairs.count() == 0:
        return 0
    index = {}
    for edge in wide.edges().each():
        line, t1, t2, _ = _line(edge)
        index.setdefault(line, []).append((t1, t2))
    found = 0
    for pair in pairs.each():
        run = max(_along_wide(index, pair.first), _along_wide(index, pair.second))
        if run >= min_run:
            found += 1
            if found <= MAX_LISTED:
                box = pair.bbox()
                progress(
                    f"space {pair.distance() * layout.dbu:.3f} um under {space_um:g} um beside a line wider "
                    f"than {width_um:g} um over {run * layout.dbu:.3f} um, box ({box.left * layout.dbu:.3f}, "
                    f"{box.bottom * layout.dbu:.3f}) to ({box.right * layout.dbu:.3f}, {box.top * layout.dbu:.3f}) um"
                )
    if found > MAX_LISTED:
        progress(f"and {found - MAX_LISTED} more such spaces")
    return found


def check_netlist(path, cell):
    """The netlist (signoff's $SIGNOFF_NETLIST) must define the measured cell. Raises KitRulesError."""
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            text = handle.read()
    except OSError as error:
        raise KitRulesError(f"cannot read the netlist {path}: {error}") from error
    names = {
        line.split()[1].lower()
        for line in text.splitlines()
        if line.lower().startswith(".subckt") and len(line.split()) > 1
    }
    if cell.lower() not in names:
        raise KitRulesError(f"the netlist {path} defines no subcircuit {cell}: the layout is not the cell signed off")
    progress(f"netlist {path} defines {cell}")


def measure(layout, top):
    """Every figure of FIGURES for the top cell, flattened. Raises KitRulesError."""
    regions = flat_layers(layout, top)
    figures = {}
    progress("LU.b: growing the substrate ties")
    figures["lu_b_violations"] = lu_b_violations(layout, top, regions)
    for figure, layers, space, width, run, exempt in METAL_RULES:
        total = 0
        for name in layers:
            found = wide_space_violations(
                layout, regions[name], None if exempt is None else regions[exempt], space, width, run
            )
            progress(f"{figure}: {found} on {name}")
            total += found
        figures[figure] = total
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds", help="the layout, GDS or OASIS")
    parser.add_argument("--cell", help="the cell to measure (default: the only top cell)")
    parser.add_argument("--netlist", help="a SPICE netlist that must define the measured cell ($SIGNOFF_NETLIST)")
    args = parser.parse_args(argv)
    try:
        progress(f"reading {args.gds}")
        layout, top = load(args.gds, args.cell)
        progress(f"cell {top.name}, database unit {layout.dbu:g} um")
        if args.netlist is not None:
            check_netlist(args.netlist, top.name)
        figures = measure(layout, top)
    except KitRulesError as error:
        progress(f"error: {error}")
        return 2
    for name in FIGURES:
        print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
