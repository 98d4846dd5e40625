# Kit PCells and drawing helpers

import os
import sys

KIT = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [KIT, KIT + "/pycell4klayout-api/source/python"]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

PAD = 0.29
SIZES = {"Metal1": 0.31, "Metal2": 0.4}
CUT = 0.19

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "NWell": (31, 0), "ThickGateOx": (44, 0), "pSD": (14, 0), "nSD": (7, 0), "SalBlock": (28, 0),
    "EXTBlock": (111, 0),
}
STACK = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4"]


class Drawing:
    """One top cell, the kit's PCells placed in it, and boxes, via stacks and labels drawn in it."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*pair) for key, pair in LAYERS.items()}
        self.cells = {}

    def layer(self, name):
        """The index of a layer by its name, with NAME.pin and NAME.text beside each metal."""
        if name not in self.index:
            metal, _, purpose = name.partition(".")
            self.index[name] = self.layout.layer(LAYERS[metal][0], {"pin": 2, "text": 25}[purpose])
        return self.index[name]

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layer(layer)).insert(
            db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via(self, x, y, bottom, top):
        """Cuts and landings from one metal of Metal1 to Metal4 up to another."""
        for layer in STACK[STACK.index(bottom):STACK.index(top) + 1]:
            self.square(layer, x, y, CUT if layer.startswith("Via") else SIZES.get(layer, PAD))

    def label(self, net, layer, x1, y1, x2, y2):
        """A pin box on a metal with the net's name at its centre."""
        self.box(f"{layer}.pin", x1, y1, x2, y2)
        self.top.shapes(self.layer(f"{layer}.text")).insert(
            db.DText(net, db.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))

    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cells:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                raise RuntimeError(f"PCell {name} {params} failed")
            self.cells[key] = cell
        return self.cells[key]

    def place(self, cell, x, y):
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))

    def shapes(self, cell, layer):
        region = db.Region(cell.begin_shapes_rec(self.layer(layer)))
        return [polygon.bbox().to_dtype(self.layout.dbu) for polygon in region.merged().each()]

    def bbox(self, cell):
        return cell.dbbox()
