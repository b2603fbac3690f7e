# Shared drawing helpers
#
# The drawn cells share these and nothing more: a PCell placed from the kit (a
# transistor with its own straps), a straight wire, a via stack and a label.
# Each cell's script does its own wiring.

import os

import pya

LIBRARY = "SG13_dev"
OUTPUT = os.environ.get("LAYOUT_DIR", "build/layout")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0),
    "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0),
    "TopMetal2": (134, 0), "NWell": (31, 0), "MIM": (36, 0),
}
LABEL_PURPOSE = 25

# via and its landing pads from Metal1 to Metal5, um
VIA = 0.19
PAD = 0.31


class Drawing:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.index = {key: layout.layer(*number) for key, number in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.index[layer]).insert(
            pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        number = LAYERS[layer][0]
        self.cell.shapes(self.layout.layer(number, LABEL_PURPOSE)).insert(pya.DText(text, x, y))

    def place(self, child, x, y, rotation=0, mirror=False):
        self.cell.insert(pya.DCellInstArray(child.cell_index(), pya.DTrans(rotation, mirror, x, y)))

    def place_mos(self, kit, kind, width, length, fingers, x0, y0, slot=0.0):
        """Place a MOS PCell with Metal2 straps, sources below and drains and joined gates above.

        The straps run from x0 for the device's width or slot, whichever is longer.
        Returns that length and the top of the diffusion.
        """
        cell = kit.cell(kind, w=um(width), l=um(length), ng=fingers)
        strips = kit.columns(cell, "Metal1")
        gates = kit.columns(cell, "GatPoly")
        slot = max(strips[-1][1] + 0.07, slot)
        top = y0 + width / fingers
        self.place(cell, x0, y0)

        # extend the diffusion strips to their straps
        for n, (left, right) in enumerate(strips):
            centre = x0 + (left + right) / 2
            if n % 2 == 0:
                self.box("Metal1", x0 + left, y0, x0 + right, y0 - 0.75)
                self.box("Metal1", centre - 0.145, y0 - 0.75, centre + 0.145, y0 - 0.44)
                self.square("Via1", centre, y0 - 0.595, VIA)
            else:
                self.box("Metal1", x0 + left, top, x0 + right, top + 0.75)
                self.box("Metal1", centre - 0.145, top + 0.44, centre + 0.145, top + 0.75)
                self.square("Via1", centre, top + 0.595, VIA)
        self.box("Metal2", x0, y0 - 0.75, x0 + slot, y0 - 0.44)
        self.box("Metal2", x0, top + 0.44, x0 + slot, top + 0.75)

        # join the gates above the drains
        poly_left, poly_right = x0 + gates[0][0] - 0.1, x0 + gates[-1][1] + 0.1
        for left, right in gates:
            self.box("GatPoly", x0 + left, top, x0 + right, top + 1.4)
            self.square("Cont", x0 + (left + right) / 2, top + 1.2, 0.16)
        self.box("GatPoly", poly_left, top + 1.0, poly_right, top + 1.4)
        bar_right = max(poly_right, poly_left + 0.4)
        self.box("Metal1", poly_left - 0.05, top + 1.05, bar_right + 0.05, top + 1.35)
        x = poly_left + 0.15
        while x <= bar_right - 0.1:
            self.square("Via1", x, top + 1.2, VIA)
            x += 0.6
        self.box("Metal2", x0, top + 1.045, x0 + slot, top + 1.355)
        return slot, top

    def wire(self, layer, x1, y1, x2, y2, width):
        """A straight wire of one width between two points on one axis."""
        if x1 != x2 and y1 != y2:
            raise ValueError(f"a wire runs along one axis, not ({x1}, {y1}) to ({x2}, {y2})")
        half = width / 2
        self.box(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)

    def via(self, lower, upper, x, y):
        """One Via1 to Via4 with its pads, from Metal<lower> to Metal<upper>."""
        for number in range(lower, upper):
            self.square(f"Via{number}", x, y, VIA)
            self.square(f"Metal{number}", x, y, PAD)
            self.square(f"Metal{number + 1}", x, y, PAD)


class Kit:
    """The kit's PCells, each drawn once for each set of parameters."""

    def __init__(self, layout):
        self.layout = layout
        self.cache = {}

    def cell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cache:
            texts = {param: str(value) for param, value in params.items()}
            cell = self.layout.create_cell(name, LIBRARY, texts)
            if cell is None:
                raise RuntimeError(f"the kit has no PCell {name} with {texts}")
            self.cache[key] = cell
        return self.cache[key]

    def columns(self, cell, layer):
        """The x ranges of a PCell's shapes on one layer, left to right."""
        region = pya.Region(cell.begin_shapes_rec(self.layout.layer(*LAYERS[layer]))).merged()
        return sorted((box.left * self.layout.dbu, box.right * self.layout.dbu)
                      for box in (polygon.bbox() for polygon in region.each()))


def um(value):
    return f"{round(value, 4):g}u"
