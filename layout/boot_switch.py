# Bootstrapped sampling switch layout

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import OUTPUT, PAD, VIA, Drawing, Kit, um  # noqa: E402

# routing grid, um
TRACK_PITCH = 0.71
TRUNK_PITCH = 0.9
SUPPLY_WIDTH = 0.5
SLOT_GAP = 0.8
STUB_PITCH = 0.7
TOP_VIA1 = 0.42

PORTS = "IN OUT SMP VDD VSS".split()
SUPPLIES = {"VDD", "VSS"}


# ---------------------------------------------------------------------------
# devices

DEVICES = {
    # name: (kind, drain, gate, source, w, l, ng)
    "XPINV": ("pmos", "SMPB", "SMP", "VDD", 1, 0.13, 1),
    "XNINV": ("nmos", "SMPB", "SMP", "VSS", 0.5, 0.13, 1),
    # IN takes the upper strap beside the gate strap, so that the gate's fall
    # couples into the source and not into the held top plate.
    "XSW": ("nmos", "IN", "G", "OUT", 6, 0.13, 2),
    "XTUP": ("pmos", "BT", "G", "VDD", 1, 0.13, 1),
    "XBDN": ("nmos", "BB", "SMPB", "VSS", 1, 0.13, 1),
    "XBIN": ("nmos", "BB", "G", "IN", 2, 0.13, 1),
    "XTG": ("pmos", "G", "P", "BT", 2, 0.13, 1),
    "XPUP": ("pmos", "P", "SMP", "VDD", 0.5, 0.13, 1),
    "XPDN": ("nmos", "P", "SMP", "BB", 1, 0.13, 1),
    "XGPR": ("nmos", "G", "VDD", "MID", 2, 0.13, 1),
    "XGDN": ("nmos", "MID", "SMPB", "VSS", 2, 0.13, 1),
}

CAPACITORS = {
    # name: (top plate, bottom plate, side)
    "XCB": ("BT", "BB", 16),
}

# Rows bottom up: (kind, well or substrate net, items). XTUP and XTG sit in a
# well of their own on BT, because BT rises above VDD while the switch tracks.
ROWS = [
    ("nmos", "VSS", "XNINV XBDN XPDN XBIN XGDN XGPR XSW XCB"),
    ("pmos", "VDD", "XPINV XPUP"),
    ("pmos", "BT", "XTUP XTG"),
]


# ---------------------------------------------------------------------------
# placed items
#
# Every item is drawn at its own origin in the parent and reports stubs:
# (net, x, top y, kind) for each terminal that must reach the channel below.

class Mos:
    def __init__(self, kind, drain, gate, source, finger, length, fingers):
        self.kind, self.drain, self.gate, self.source = kind, drain, gate, source
        self.finger, self.length, self.fingers = finger, length, fingers

    def nets(self):
        return {self.drain, self.gate, self.source}

    def draw(self, drawing, kit, x0, y0):
        slot, top = drawing.place_mos(kit, self.kind, self.finger * self.fingers, self.length, self.fingers,
                                      x0, y0, 3 * STUB_PITCH + 0.2)
        stubs = [(self.source, x0 + 0.2, y0 - 0.595), (self.drain, x0 + 0.2 + STUB_PITCH, top + 0.595),
                 (self.gate, x0 + 0.2 + 2 * STUB_PITCH, top + 1.2)]
        return slot, top + 1.4 - y0, [(net, x, y, "m3") for net, x, y in stubs]


class Capacitor:
    margin = 4.0

    def __init__(self, top, bottom, size):
        self.top, self.bottom, self.size = top, bottom, size

    def nets(self):
        return {self.top, self.bottom}

    def draw(self, drawing, kit, x0, y0):
        size = self.size
        cell = kit.cell("cmim", w=um(size), l=um(size))
        drawing.place(cell, x0 + 0.6, y0 + 0.6)
        stubs = [(self.bottom, x0 + 1.0, y0, "m5"), (self.top, x0 + size - 1.5, y0 + 2.0, "tm1")]
        return size + 1.2, size + 1.2, stubs


def spacing(left, right):
    return max(getattr(left, "margin", SLOT_GAP), getattr(right, "margin", SLOT_GAP))


def items(text):
    """The items of one row, from its device names."""
    row = []
    for name in text.split():
        if name in CAPACITORS:
            row.append(Capacitor(*CAPACITORS[name]))
        else:
            kind, drain, gate, source, w, length, fingers = DEVICES[name]
            row.append(Mos(kind, drain, gate, source, w / fingers, length, fingers))
    return row


# ---------------------------------------------------------------------------
# rows, channels and trunks

def ordered(nets):
    """Tracks of a channel, bottom up: VSS, the signal nets, VDD."""
    order = [net for net in ("VSS",) if net in nets]
    rest = sorted(nets - set(order) - SUPPLIES)
    return order + rest + [net for net in ("VDD",) if net in nets]


def width_of(net):
    return SUPPLY_WIDTH if net in SUPPLIES else PAD


class Builder:
    """Rows of items, each over a channel of Metal4 tracks, joined by Metal5 trunks at the left."""

    def __init__(self, layout, kit, name, rows, ports):
        self.layout = layout
        self.drawing = Drawing(layout, name)
        self.kit, self.rows, self.ports = kit, rows, ports

    def place_row(self, drawing, row, x):
        stubs, height, mos = [], 0.0, []
        previous = None
        for item in row:
            if previous is not None:
                x += spacing(previous, item)
            width, item_height, item_stubs = item.draw(drawing, self.kit, x, self.y)
            if isinstance(item, Mos):
                mos.append((x, x + width, item_height))
            stubs += item_stubs
            x += width
            height = max(height, item_height)
            previous = item
        return x, height, mos, stubs

    def widths(self):
        scratch = Drawing(self.layout, "scratch")
        self.y = 0.0
        widths = [self.place_row(scratch, row, 0.0)[0] for _, _, row in self.rows]
        self.layout.delete_cell(scratch.cell.cell_index())
        return widths

    def build(self):
        drawing = self.drawing
        widths = self.widths()
        axis = max(widths) / 2
        self.y = 0.0
        channels = []

        # draw rows bottom up, each over its own channel
        for (kind, well, row), width in zip(self.rows, widths):
            nets = set().union(*(item.nets() for item in row))
            if kind:
                nets.add(well)
            channel = []
            for net in ordered(nets):
                height = width_of(net)
                channel.append((net, self.y + height / 2, height))
                self.y += height + TRACK_PITCH - PAD
            self.y += 5.5 if kind else 3.0
            _, height, mos, stubs = self.place_row(drawing, row, axis - width / 2)
            if mos:
                stubs += self.taps(kind, well, mos[0][0], mos[-1][1], max(top for _, _, top in mos))
            channels.append((channel, stubs))
            self.y += height + 4.0

        # give every shared net and port a trunk left of the rows
        counts = {}
        for channel, _ in channels:
            for net, _, _ in channel:
                counts[net] = counts.get(net, 0) + 1
        trunk_nets = ordered({net for net in counts if counts[net] > 1 or net in self.ports})
        trunk_x = {}
        x = -3.0
        for net in reversed(trunk_nets):
            width = width_of(net)
            x -= width / 2
            trunk_x[net] = (x, width)
            x -= width / 2 + TRUNK_PITCH - PAD

        # run each track from its first stub to its last, and down to the trunk
        spans = {}
        for channel, stubs in channels:
            for net, centre, height in channel:
                xs = [sx for n, sx, _, _ in stubs if n == net]
                for sx, sy, kind in [(sx, sy, kind) for n, sx, sy, kind in stubs if n == net]:
                    self.stub(sx, sy, kind, centre, height)
                if net in trunk_x:
                    tx, _ = trunk_x[net]
                    xs.append(tx)
                    drawing.via(4, 5, tx, centre)
                    spans.setdefault(net, []).append(centre)
                drawing.box("Metal4", min(xs) - PAD / 2, centre - height / 2, max(xs) + PAD / 2, centre + height / 2)
        for net, (tx, tw) in trunk_x.items():
            ys = spans[net]
            drawing.box("Metal5", tx - tw / 2, min(ys) - PAD, tx + tw / 2, max(ys) + PAD)
            if net in self.ports:
                drawing.label("Metal5", net, tx, min(ys))
        return drawing.cell

    def taps(self, kind, net, left, right, height):
        """Substrate or well ties under and over the transistors of a row, and their well."""
        drawing = self.drawing
        y0 = self.y
        name = "ptap1" if kind == "nmos" else "ntap1"
        cell = self.kit.cell(name, w=um(right - left + 1.0), l="1u")
        via_x = left - 0.6
        for base in (y0 - 2.3, y0 + height + 0.6):
            drawing.place(cell, left - 1.0, base)
            for x in (via_x, via_x + 0.45):
                drawing.box("Metal1", x - 0.145, base + 0.35, x + 0.145, base + 0.65)
                drawing.square("Via1", x, base + 0.5, VIA)
            drawing.box("Metal2", via_x - 0.2, base + 0.345, via_x + 0.6, base + 0.655)
            drawing.square("Via2", via_x, base + 0.5, VIA)
        drawing.box("Metal3", via_x - PAD / 2, y0 - 2.3 + 0.345, via_x + PAD / 2, y0 + height + 0.6 + 0.655)
        if kind == "pmos":
            drawing.box("NWell", left - 1.6, y0 - 2.9, right + 0.6, y0 + height + 2.2)
        return [(net, via_x, y0 + height + 0.6 + 0.5, "m3")]

    def stub(self, x, y, kind, centre, height):
        drawing = self.drawing
        if kind == "m3":
            drawing.square("Via2", x, y, VIA)
            drawing.box("Metal3", x - PAD / 2, y + PAD / 2, x + PAD / 2, centre - height / 2)
            drawing.square("Via3", x, centre, VIA)
        elif kind == "m5":
            drawing.box("Metal5", x - 1.0, y, x + 1.0, centre - height / 2)
            drawing.square("Via4", x, centre, VIA)
        else:
            drawing.box("TopMetal1", x - 1.0, y, x + 1.0, centre - 1.0)
            drawing.square("TopVia1", x, centre, TOP_VIA1)
            drawing.square("Metal5", x, centre, 0.8)
            drawing.square("Via4", x, centre, VIA)


def main():
    os.makedirs(OUTPUT, exist_ok=True)
    layout = pya.Layout()
    layout.dbu = 0.001
    kit = Kit(layout)
    print("drawing boot_switch")
    rows = [(kind, well, items(text)) for kind, well, text in ROWS]
    cell = Builder(layout, kit, "boot_switch", rows, PORTS).build()
    path = os.path.join(OUTPUT, "boot_switch.gds")
    cell.write(path)
    box = cell.dbbox()
    print(f"wrote {path}: {box.width():.1f} x {box.height():.1f} um, {box.area():.0f} um2")


main()
