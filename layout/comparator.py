# Comparator layout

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

PORTS = "INP INN CLK OUT VBCMP SMP VCM VDD VSS".split()
SUPPLIES = {"VDD", "VSS"}

# Nets of the two sides, P first. Each pair takes neighbouring tracks, so both
# nets of a pair see the same neighbours over the same run.
PAIRS = [("INP", "INN"), ("GP", "GN"), ("C1", "C2"), ("OP", "ON"), ("XA", "XB"),
         ("OA", "OB"), ("SET", "CLR"), ("OUT", "OUTB"), ("P1", "P2")]


# ---------------------------------------------------------------------------
# devices

DEVICES = {
    # name: (kind, drain, gate, source, w, l, ng)
    "XSMPBN": ("nmos", "SMP_B", "SMP", "VSS", 0.3, 0.13, 1),
    "XSMPBP": ("pmos", "SMP_B", "SMP", "VDD", 0.6, 0.13, 1),
    "XHPN": ("nmos", "GP", "SMP", "VCM", 1, 0.13, 1),
    "XHPP": ("pmos", "GP", "SMP_B", "VCM", 2, 0.13, 1),
    "XHNN": ("nmos", "GN", "SMP", "VCM", 1, 0.13, 1),
    "XHNP": ("pmos", "GN", "SMP_B", "VCM", 2, 0.13, 1),
    "XD1N": ("nmos", "D1", "SMP", "VSS", 0.3, 1, 1),
    "XD1P": ("pmos", "D1", "SMP", "VDD", 0.6, 1, 1),
    "XD2N": ("nmos", "D2", "D1", "VSS", 0.3, 1, 1),
    "XD2P": ("pmos", "D2", "D1", "VDD", 0.6, 1, 1),
    "XD3N": ("nmos", "D3", "D2", "VSS", 0.3, 1, 1),
    "XD3P": ("pmos", "D3", "D2", "VDD", 0.6, 1, 1),
    "XD4N": ("nmos", "SMP_D", "D3", "VSS", 0.3, 1, 1),
    "XD4P": ("pmos", "SMP_D", "D3", "VDD", 0.6, 1, 1),
    "XCONN1": ("nmos", "CON", "SMP", "VSS", 0.5, 0.13, 1),
    "XCONN2": ("nmos", "CON", "SMP_D", "VSS", 0.5, 0.13, 1),
    "XCONP1": ("pmos", "CONM", "SMP_D", "VDD", 2, 0.13, 1),
    "XCONP2": ("pmos", "CON", "SMP", "CONM", 2, 0.13, 1),
    "XCONBN": ("nmos", "CON_B", "CON", "VSS", 0.5, 0.13, 1),
    "XCONBP": ("pmos", "CON_B", "CON", "VDD", 1, 0.13, 1),
    "XCPN": ("nmos", "INP", "CON", "GP", 12, 0.13, 4),
    "XCPP": ("pmos", "INP", "CON_B", "GP", 24, 0.13, 6),
    "XCNN": ("nmos", "INN", "CON", "GN", 12, 0.13, 4),
    "XCNP": ("pmos", "INN", "CON_B", "GN", 24, 0.13, 6),
    "XTAIL": ("nmos", "TAIL", "VBCMP", "VSS", 8, 1, 4),
    "XIN1": ("nmos", "C1", "GP", "TAIL", 16, 0.75, 4),
    "XIN2": ("nmos", "C2", "GN", "TAIL", 16, 0.75, 4),
    "XCA1": ("nmos", "ON", "VCAS", "C1", 4, 0.13, 1),
    "XCA2": ("nmos", "OP", "VCAS", "C2", 4, 0.13, 1),
    "XCAS": ("nmos", "VCAS", "VBCMP", "VSS", 1, 1, 1),
    "XL0": ("nmos", "TL", "CLK", "VSS", 2, 0.13, 1),
    "XL1": ("nmos", "XA", "OP", "TL", 4, 0.5, 2),
    "XL2": ("nmos", "XB", "ON", "TL", 4, 0.5, 2),
    "XL3": ("nmos", "OA", "OB", "XA", 1, 0.13, 1),
    "XL4": ("nmos", "OB", "OA", "XB", 1, 0.13, 1),
    "XL5": ("pmos", "OA", "OB", "VDD", 1, 0.13, 1),
    "XL6": ("pmos", "OB", "OA", "VDD", 1, 0.13, 1),
    "XR1": ("pmos", "OA", "CLK", "VDD", 0.5, 0.13, 1),
    "XR2": ("pmos", "OB", "CLK", "VDD", 0.5, 0.13, 1),
    "XR3": ("pmos", "XA", "CLK", "VDD", 0.5, 0.13, 1),
    "XR4": ("pmos", "XB", "CLK", "VDD", 0.5, 0.13, 1),
    "XB1": ("pmos", "SET", "OA", "VDD", 0.5, 0.13, 1),
    "XB2": ("nmos", "SET", "OA", "VSS", 0.3, 0.13, 1),
    "XB3": ("pmos", "CLR", "OB", "VDD", 0.5, 0.13, 1),
    "XB4": ("nmos", "CLR", "OB", "VSS", 0.3, 0.13, 1),
    "XS1": ("pmos", "OUT", "CLR", "P1", 1, 0.13, 1),
    "XS2": ("pmos", "P1", "OUTB", "VDD", 1, 0.13, 1),
    "XS3": ("nmos", "OUT", "CLR", "VSS", 0.5, 0.13, 1),
    "XS4": ("nmos", "OUT", "OUTB", "VSS", 0.5, 0.13, 1),
    "XS5": ("pmos", "OUTB", "SET", "P2", 1, 0.13, 1),
    "XS6": ("pmos", "P2", "OUT", "VDD", 1, 0.13, 1),
    "XS7": ("nmos", "OUTB", "SET", "VSS", 0.5, 0.13, 1),
    "XS8": ("nmos", "OUTB", "OUT", "VSS", 0.5, 0.13, 1),
}

CAPACITORS = {
    # name: (top plate, bottom plate, side)
    "XCBW": ("OP", "ON", 13),
}

RESISTORS = {
    # name: (plus, minus, w, l)
    "XRL1": ("VDD", "ON", 1, 88),
    "XRL2": ("VDD", "OP", 1, 88),
    "XRCAS": ("VDD", "VCAS", 0.5, 40),
}

# Each resistor is drawn as equal segments in series, joined through its own
# tracks in the channel below, so the row stays 23 um tall. The segments of
# the loads are interleaved about the axis, and LVS merges each chain.
SEGMENTS = {"XRL1": 4, "XRL2": 4, "XRCAS": 2}

# Rows bottom up. A name split into pieces ("XIN1/2") takes that share of the
# device's fingers, and D is a dummy of the row's first matched device. The
# left half of each row mirrors the right half about the cell's axis.
ROWS = [
    ("nmos", "XCPN XHPN XD1N XD2N XSMPBN XCONN1 XCONN2 XCONBN XD3N XD4N XHNN XCNN"),
    ("pmos", "XCPP XHPP XD1P XD2P XSMPBP XCONP1 XCONP2 XCONBP XD3P XD4P XHNP XCNP"),
    ("nmos", "D XIN1/2 XIN2/2 XIN2/2 XIN1/2 D"),
    ("nmos", "XCA1 XCAS XTAIL XCA2"),
    ("nmos", "XS3 XS4 XB2 XL3 XL1 XL0 XL2 XL4 XB4 XS8 XS7"),
    ("pmos", "XS1 XS2 XB1 XR3 XR1 XL5 XL6 XR2 XR4 XB3 XS6 XS5"),
    (None, "XRCAS RD XRL1 XRL2 XRL2 XRL1 XRL1 XRL2 XRL2 XRL1 RD XRCAS"),
    (None, "XCBW"),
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


class Resistor:
    margin = 1.2

    def __init__(self, plus, minus, width, length):
        self.plus, self.minus, self.width, self.length = plus, minus, width, length

    def nets(self):
        return {self.plus, self.minus}

    def draw(self, drawing, kit, x0, y0):
        cell = kit.cell("rppd", w=um(self.width), l=um(self.length), b=0)
        drawing.place(cell, x0 + 0.2, y0 + 0.61)
        centre = x0 + 0.2 + self.width / 2
        bottom = y0 + 0.33
        top = y0 + 0.61 + self.length + 0.28
        side = x0 + self.width + 0.95

        # take the lower head straight down, the upper one beside the body
        for y in (bottom, top):
            drawing.square("Via1", centre, y, VIA)
        drawing.box("Metal2", centre - PAD / 2, bottom - PAD / 2, centre + PAD / 2, bottom + 0.35)
        drawing.box("Metal2", centre - PAD / 2, top - PAD / 2, side + PAD / 2, top + PAD / 2)
        stubs = [(self.minus, centre, bottom, "m3"), (self.plus, side, top, "m3")]
        return side + 0.35 - x0, top + PAD / 2 - y0, stubs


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
    segment = {}
    for word in text.split():
        if word == "D":
            first = next(name.split("/")[0] for name in text.split() if name != "D")
            kind, _, _, _, w, length, fingers = DEVICES[first]
            tie = "VSS" if kind == "nmos" else "VDD"
            row.append(Mos(kind, tie, tie, tie, w / fingers, length, 1))
        elif word == "RD":
            _, _, w, length = RESISTORS["XRL1"]
            row.append(Resistor("VSS", "VSS", w, length / SEGMENTS["XRL1"]))
        elif word in CAPACITORS:
            row.append(Capacitor(*CAPACITORS[word]))
        elif word in RESISTORS:
            plus, minus, w, length = RESISTORS[word]
            count = SEGMENTS[word]
            n = segment.get(word, 0)
            segment[word] = n + 1
            upper = plus if n == 0 else f"{word}_{n}"
            lower = minus if n == count - 1 else f"{word}_{n + 1}"
            row.append(Resistor(upper, lower, w, length / count))
        else:
            name, _, pieces = word.partition("/")
            kind, drain, gate, source, w, length, fingers = DEVICES[name]
            share = fingers // int(pieces or 1)
            row.append(Mos(kind, drain, gate, source, w / fingers, length, share))
    return row


# ---------------------------------------------------------------------------
# rows, channels and trunks

def ordered(nets, channel=False, flip=False):
    """Tracks of a channel or trunks, in order: VSS, the side pairs, the rest, VDD.

    In a channel one side's nets run up to the middle of the pairs and the other
    side's come back down in mirror order between two VSS tracks, so both nets of
    a pair have the same neighbours. Placed side by side, the pairs put about
    27 mV of offset on the input through the latch nodes' coupling. Stubs from the
    row above cross the upper half to reach the lower, so every other channel
    flips the halves.
    """
    lower, upper = (1, 0) if flip else (0, 1)
    first = [pair[lower] for pair in PAIRS if pair[lower] in nets]
    second = [pair[upper] for pair in reversed(PAIRS) if pair[upper] in nets]
    if channel:
        order = ["VSS"] + first + second + ["VSS"]
    else:
        order = [net for net in ("VSS",) if net in nets] + [net for pair in PAIRS for net in pair if net in nets]
    rest = sorted(nets - set(order) - SUPPLIES)
    return order + rest + [net for net in ("VDD",) if net in nets]


def width_of(net):
    return SUPPLY_WIDTH if net in SUPPLIES else PAD


class Builder:
    """Rows of items, each over a channel of Metal4 tracks, joined by Metal5 trunks at the sides."""

    def __init__(self, layout, kit, name, rows, ports):
        self.layout = layout
        self.drawing = Drawing(layout, name)
        self.kit, self.rows, self.ports = kit, rows, ports
        self.pieces = 0

    def place_row(self, drawing, row, x):
        stubs, height, mos = [], 0.0, []
        previous = None
        for index, item in enumerate(row):
            if previous is not None:
                x += spacing(previous, item)

            # draw the right half of the row mirrored, so that its stubs mirror the left half's
            if drawing is self.drawing and index >= (len(row) + 1) // 2:
                self.pieces += 1
                piece = Drawing(self.layout, f"{drawing.cell.name}_piece{self.pieces}")
                width, item_height, item_stubs = item.draw(piece, self.kit, 0.0, 0.0)
                drawing.cell.insert(pya.DCellInstArray(piece.cell.cell_index(),
                                                       pya.DTrans(pya.DTrans.M90, x + width, self.y)))
                item_stubs = [(net, x + width - sx, self.y + sy, kind) for net, sx, sy, kind in item_stubs]
            else:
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
        widths = [self.place_row(scratch, row, 0.0)[0] for _, row in self.rows]
        self.layout.delete_cell(scratch.cell.cell_index())
        return widths

    def build(self):
        drawing = self.drawing
        widths = self.widths()
        axis = max(widths) / 2
        self.y = 0.0
        channels = []

        # draw rows bottom up, each over its own channel
        for index, ((kind, row), width) in enumerate(zip(self.rows, widths)):
            nets = set().union(*(item.nets() for item in row))
            if kind:
                nets.add("VSS" if kind == "nmos" else "VDD")
            channel = []
            for net in ordered(nets, channel=True, flip=index % 2 == 1):
                height = width_of(net)
                channel.append((net, self.y + height / 2, height))
                self.y += height + TRACK_PITCH - PAD
            self.y += 5.5 if kind else 3.0
            _, height, mos, stubs = self.place_row(drawing, row, axis - width / 2)
            if mos:
                stubs += self.taps(kind, mos[0][0], mos[-1][1], max(top for _, _, top in mos))
            channels.append((channel, stubs))
            self.y += height + 4.0

        # give every shared net and port a trunk, the second net of a pair on the right
        # The right trunks mirror the left ones and the pairs' trunks lie nearest the
        # rows, so both nets of a pair run the same length of track under the same
        # trunks. With the common nets' trunks nearest, the left nets crossed all of
        # them and the comparator showed 1.9 mV of systematic offset.
        counts = {}
        for channel, _ in channels:
            for net in {net for net, _, _ in channel}:
                counts[net] = counts.get(net, 0) + 1
        trunk_nets = ordered({net for net in counts if counts[net] > 1 or net in self.ports})
        partner = {b: a for a, b in PAIRS}
        trunk_x = {}
        x = -3.0
        first = {a for a, _ in PAIRS}
        left = [net for net in trunk_nets if net not in first and net not in partner]
        left += [net for net in trunk_nets if net in first]
        for net in reversed(left):
            width = width_of(net)
            x -= width / 2
            trunk_x[net] = (x, width)
            x -= width / 2 + TRUNK_PITCH - PAD
        right = max(widths) + 3.0
        spare = -3.0 - x
        for net in [net for net in trunk_nets if net in partner]:
            if partner[net] in trunk_x:
                trunk_x[net] = (right - 3.0 - trunk_x[partner[net]][0], PAD)
            else:
                trunk_x[net] = (right + spare, PAD)
                spare += TRUNK_PITCH

        # run each track from its first stub to its last, and down to the trunk
        spans = {}
        paired = {net for pair in PAIRS for net in pair}
        outermost = max(x for net, (x, _) in trunk_x.items() if net in partner)
        for channel, stubs in channels:
            widest = [sx for _, sx, _, _ in stubs] + [trunk_x[net][0] for net, _, _ in channel if net in trunk_x]
            for net, centre, height in channel:
                xs = [sx for n, sx, _, _ in stubs if n == net] or [min(widest)]
                if net == "VSS":
                    xs += widest
                for sx, sy, kind in [(sx, sy, kind) for n, sx, sy, kind in stubs if n == net]:
                    self.stub(sx, sy, kind, centre, height)
                if net in trunk_x:
                    tx, _ = trunk_x[net]
                    xs.append(tx)
                    drawing.via(4, 5, tx, centre)
                    spans.setdefault(net, []).append(centre)

                # run a common net's track past the right trunks too, so that it
                # passes under the trunks of both sides of every pair alike
                if net not in paired:
                    xs.append(outermost)
                drawing.box("Metal4", min(xs) - PAD / 2, centre - height / 2, max(xs) + PAD / 2, centre + height / 2)
        for net, (tx, tw) in trunk_x.items():
            ys = spans[net]
            drawing.box("Metal5", tx - tw / 2, min(ys) - PAD, tx + tw / 2, max(ys) + PAD)
            if net in self.ports:
                drawing.label("Metal5", net, tx, min(ys))
        return drawing.cell

    def taps(self, kind, left, right, height):
        """Substrate or well ties under and over the transistors of a row, and their well."""
        drawing = self.drawing
        y0 = self.y
        name, net = ("ptap1", "VSS") if kind == "nmos" else ("ntap1", "VDD")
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
    print("drawing comparator")
    rows = [(kind, items(text)) for kind, text in ROWS]
    cell = Builder(layout, kit, "comparator", rows, PORTS).build()
    path = os.path.join(OUTPUT, "comparator.gds")
    cell.write(path)
    box = cell.dbbox()
    print(f"wrote {path}: {box.width():.1f} x {box.height():.1f} um, {box.area():.0f} um2")


main()
