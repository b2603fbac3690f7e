# Charge amplifier core layout

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import LAYERS, OUTPUT, PAD, VIA, Drawing, Kit, um  # noqa: E402

# routing grid, um
TRACK_PITCH = 0.71
TRUNK_PITCH = 0.9
WIDE = 1.0
MEDIUM = 0.5
SLOT_GAP = 0.8
STUB_PITCH = 0.7
TOP_VIA1 = 0.42
TOP_VIA2 = 0.9


# ---------------------------------------------------------------------------
# OTA devices
#
# Each device is drawn as equal parallel pieces. A pattern row lists the
# pieces left to right, and a dummy (D) closes each end of a matched row.

OTA_DEVICES = {
    # name: (kind, drain, gate, source, finger width, l, fingers a piece)
    "XM1": ("nmos", "FN", "INP", "TAIL", 10, 0.3, 10),
    "XM2": ("nmos", "FP", "INN", "TAIL", 10, 0.3, 10),
    "XMT": ("nmos", "TAIL", "VBN", "VSS", 5, 0.5, 14),
    "XMP1": ("pmos", "FN", "VBP", "VDD", 20, 0.5, 22),
    "XMP2": ("pmos", "FP", "VBP", "VDD", 20, 0.5, 22),
    "XMPC1": ("pmos", "OUTN", "VBPC", "FN", 20, 0.3, 4),
    "XMPC2": ("pmos", "OUTP", "VBPC", "FP", 20, 0.3, 4),
    "XMNC1": ("nmos", "OUTN", "VBNC", "SN", 4, 0.3, 4),
    "XMNC2": ("nmos", "OUTP", "VBNC", "SP", 4, 0.3, 4),
    "XMNB1": ("nmos", "SN", "CMFB", "VSS", 6, 0.5, 4),
    "XMNB2": ("nmos", "SP", "CMFB", "VSS", 6, 0.5, 4),
}

OTA_ROWS = [
    # bottom to top: (pair A, pair B, pattern)
    # The order keeps each internal node's rows together, so its trunk stays short.
    ("XMT", None, "DAAAAD"),
    ("XM1", "XM2", "DABBAD"),
    ("XM1", "XM2", "DBAABD"),
    ("XMP1", "XMP2", "DABD"),
    ("XMP1", "XMP2", "DBAD"),
    ("XMPC1", "XMPC2", "DABBAD"),
    ("XMPC1", "XMPC2", "DBAABD"),
    ("XMNC1", "XMNC2", "DABBAD"),
    ("XMNC1", "XMNC2", "DBAABD"),
    ("XMNB1", "XMNB2", "DABBAD"),
    ("XMNB1", "XMNB2", "DBAABD"),
]

OTA_PORTS = "INP INN OUTP OUTN CMFB VBN VBNC VBP VBPC VDD VSS".split()


# ---------------------------------------------------------------------------
# network devices
#
# One entry a transmission gate, inverter or single device. A transmission
# gate (name, a, b, gate, gate_b, wn, wp, ng) expands to name+N and name+P.

NETWORK_INVERTERS = [
    # name, out, in, wn, wp
    ("XRSTB", "RST_B", "RST", 0.5, 1),
    ("XRNGB", "RNG_B", "RNG", 0.5, 1),
    ("XPREB", "PRE_B", "PRE", 0.5, 1),
    ("XRFSHB", "RFSH_B", "RFSH", 0.5, 1),
    ("XRSCB", "RSTC", "RSTC_B", 0.5, 1),
    ("XPARKB", "PARK_B", "PARK", 0.5, 1),
    ("XSHORTB", "SHORT_B", "SHORT", 0.5, 1),
]

NETWORK_SINGLES = [
    # name, kind, drain, gate, source, w, l, ng
    ("XRSCN1", "nmos", "RSTC_B", "RST", "RSTCM", 1, 0.13, 1),
    ("XRSCN2", "nmos", "RSTCM", "RNG", "VSS", 1, 0.13, 1),
    ("XRSCN3", "nmos", "RSTCM", "RSTW", "VSS", 1, 0.13, 1),
    ("XRSCP1", "pmos", "RSTC_B", "RST", "VDD", 1, 0.13, 1),
    ("XRSCP2", "pmos", "RSTC_B", "RNG", "RSCPM", 2, 0.13, 1),
    ("XRSCP3", "pmos", "RSCPM", "RSTW", "VDD", 2, 0.13, 1),
    ("XPARKN1", "nmos", "PARK", "RST_B", "VSS", 0.5, 0.13, 1),
    ("XPARKN2", "nmos", "PARK", "RNG", "VSS", 0.5, 0.13, 1),
    ("XPARKP1", "pmos", "PARKM", "RST_B", "VDD", 2, 0.13, 1),
    ("XPARKP2", "pmos", "PARK", "RNG", "PARKM", 2, 0.13, 1),
    ("XSHORTN1", "nmos", "SHORT", "RST", "VSS", 0.5, 0.13, 1),
    ("XSHORTN2", "nmos", "SHORT", "RNG", "VSS", 0.5, 0.13, 1),
    ("XSHORTP1", "pmos", "SHORTM", "RST", "VDD", 2, 0.13, 1),
    ("XSHORTP2", "pmos", "SHORT", "RNG", "SHORTM", 2, 0.13, 1),
    ("XSCP", "nmos", "SBP", "RFSH_B", "CMFB", 4, 0.13, 2),
    ("XSRP", "nmos", "SBP", "RFSH", "VCTL", 1, 0.13, 1),
    ("XSCN", "nmos", "SBN", "RFSH_B", "CMFB", 4, 0.13, 2),
    ("XSRN", "nmos", "SBN", "RFSH", "VCTL", 1, 0.13, 1),
]

NETWORK_GATES = [
    # name, a, b, gate, gate_b, wn, wp, ng (n, p)
    ("XRSP", "PM", "OUTN", "RST", "RST_B", 2.5, 5, (1, 2)),
    ("XRSN", "INX", "OUTP", "RST", "RST_B", 2.5, 5, (1, 2)),
    ("XRSPC", "PM", "OUTN", "RSTC", "RSTC_B", 7.5, 15, (3, 6)),
    ("XRSNC", "INX", "OUTP", "RSTC", "RSTC_B", 7.5, 15, (3, 6)),
    ("XRCP", "RP", "PM", "RNG", "RNG_B", 32, 64, (16, 32)),
    ("XRFP", "RP", "VCM", "PARK", "PARK_B", 1, 2, (1, 1)),
    ("XROP", "RP", "OUTN", "SHORT", "SHORT_B", 1, 2, (1, 1)),
    ("XRCN", "RN", "INX", "RNG", "RNG_B", 32, 64, (16, 32)),
    ("XRFN", "RN", "VCM", "PARK", "PARK_B", 1, 2, (1, 1)),
    ("XRON", "RN", "OUTP", "SHORT", "SHORT_B", 1, 2, (1, 1)),
    ("XSOP", "SAP", "OUTP", "RFSH_B", "RFSH", 4, 8, (2, 4)),
    ("XSVP", "SAP", "VCM", "RFSH", "RFSH_B", 1, 2, (1, 1)),
    ("XSON", "SAN", "OUTN", "RFSH_B", "RFSH", 4, 8, (2, 4)),
    ("XSVN", "SAN", "VCM", "RFSH", "RFSH_B", 1, 2, (1, 1)),
    ("XPRE", "CMFB", "VCTL", "PRE", "PRE_B", 2, 2, (1, 1)),
]

# Feedback array columns, left to right: (top plate, bottom plate). The two
# sides are mirror images about the array's axis, and a ring of dummy units
# tied to the column's bottom plate (or to VSS at the sides) surrounds them.
FEEDBACK_COLUMNS = [
    ("RN", "OUTP"), ("RP", "OUTN"), ("RN", "OUTP"), ("PM", "OUTN"),
    ("INX", "OUTP"), ("RP", "OUTN"), ("RN", "OUTP"), ("RP", "OUTN"),
]
FEEDBACK_UNITS = 3
FEEDBACK_SIZE = 28.28

# Lone capacitors (name, top plate, bottom plate, size), left to right. Each row
# puts its transistors between the two halves, so both sides sit symmetrically
# about the array's axis.
SENSOR_CAPS = [
    ("XCDT1", "INX", "DT", 57.74), ("XCDB1", "INX", "DB", 57.74),
    ("XCDB2", "INX", "DB", 57.74), ("XCDT2", "INX", "DT", 57.74),
]
SMALL_CAPS = [
    ("XCLP", "OUTP", "VSS", 40), ("XCSP", "SBP", "SAP", 28.28), ("XCCP", "CMFB", "OUTP", 11.55),
    ("XCCN", "CMFB", "OUTN", 11.55), ("XCSN", "SBN", "SAN", 28.28), ("XCLN", "OUTN", "VSS", 40),
]

NETWORK_PORTS = "PM INX OUTP OUTN CMFB DT DB VCM RST RSTW RNG PRE RFSH VCTL VDD VSS".split()
WIDE_NETS = {"VDD", "VSS"}
MEDIUM_NETS = {"OUTP", "OUTN", "TAIL", "FN", "FP", "SN", "SP"}


def wire_width(net):
    return WIDE if net in WIDE_NETS else MEDIUM if net in MEDIUM_NETS else PAD

# The amplifier inputs, the range capacitors' free plates and the CMFB node are
# high-impedance. Their tracks and trunks keep GUARD of extra space on both
# sides, because a control line beside them over a few hundred um couples tens
# of fF and offsets the outputs.
SENSITIVE_NETS = ["PM", "INX", "INP", "INN", "RP", "RN", "CMFB"]
QUIET_NETS = ["VSS", "VCM", "VDD", "VCTL", "VBN", "VBP", "VBNC", "VBPC"]
GUARD = 2.0
OUTPUT_GUARD = 1.0


def guard_space(net):
    return GUARD if net in SENSITIVE_NETS else OUTPUT_GUARD if net in ("OUTP", "OUTN") else 0.0

# Nets of the two sides, P first. Each pair runs on neighbouring tracks with a
# VSS shield track on either side, so that both nets of a pair see the same
# neighbours over the same run. Both get the longer of their two spans. The
# outputs and the OTA's inner nodes also get a shield between them, because the
# coupling of two long neighbouring tracks loads the differential mode twice over.
PAIRS = [
    ("PM", "INX"), ("INP", "INN"), ("RP", "RN"), ("OUTN", "OUTP"),
    ("FN", "FP"), ("SN", "SP"), ("SAN", "SAP"), ("SBN", "SBP"),
]
PARTNER = {a: b for a, b in PAIRS} | {b: a for a, b in PAIRS}
SHIELD = "VSS"
SPLIT = {"OUTN", "FN", "SN"}


def ordered(nets, shields=False):
    """Tracks or trunks in order: the side pairs and CMFB between shields, then the rest.

    A channel repeats the VSS track as its shield. Trunks have one of each net, so
    the quiet nets of the cell take turns as shields.
    """
    nets = set(nets)
    quiet = [net for net in QUIET_NETS if net in nets and not (shields and net == SHIELD)]

    def shield():
        if shields:
            return [SHIELD]
        return [quiet.pop(0)] if quiet else []

    order = shield()
    for a, b in PAIRS:
        pair = [net for net in (a, b) if net in nets]
        if pair and (shields or any(net in SENSITIVE_NETS for net in pair)):
            if shields and a in SPLIT and len(pair) == 2:
                pair = [a, SHIELD, b]
            order += pair + shield()
    if "CMFB" in nets:
        order += ["CMFB"] + shield()
    for a, b in PAIRS:
        pair = [net for net in (a, b) if net in nets and net not in order]
        if pair:
            order += pair + shield()
    return order + [net for net in quiet if net not in order] + sorted(nets - set(order) - set(quiet))


# ---------------------------------------------------------------------------
# placed items
#
# Every item is drawn at its own origin in the parent and reports stubs:
# (net, x, top y, kind) for each terminal that must reach the channel below.

class Mos:
    def __init__(self, name, kind, drain, gate, source, finger, length, fingers):
        self.name, self.kind = name, kind
        self.drain, self.gate, self.source = drain, gate, source
        self.finger, self.length, self.fingers = finger, length, fingers

    def draw(self, drawing, kit, x0, y0):
        slot, top = drawing.place_mos(kit, self.kind, self.finger * self.fingers, self.length, self.fingers,
                                      x0, y0, 3 * STUB_PITCH + 0.2)
        stubs = [(self.source, x0 + 0.2, y0 - 0.595), (self.drain, x0 + 0.2 + STUB_PITCH, top + 0.595),
                 (self.gate, x0 + 0.2 + 2 * STUB_PITCH, top + 1.2)]
        return slot, top + 1.4 - y0, [(net, x, y, "m3") for net, x, y in stubs]


class Capacitor:
    margin = 4.0

    def __init__(self, name, top, bottom, size):
        self.name, self.top, self.bottom, self.size = name, top, bottom, size

    def draw(self, drawing, kit, x0, y0):
        size = self.size
        cell = kit.cell("cmim", w=um(size), l=um(size))
        drawing.place(cell, x0 + 0.6, y0 + 0.6)
        stubs = [(self.bottom, x0 + 1.0, y0, "m5"), (self.top, x0 + size - 1.5, y0 + 2.0, "tm1")]
        return size + 1.2, size + 1.2, stubs


class FeedbackArray:
    """Units of one size in columns, with a ring of dummy units."""

    margin = 4.0

    def __init__(self, columns, units, size):
        self.columns, self.units, self.size = columns, units, size
        self.pitch = size + 3.5

    def draw(self, drawing, kit, x0, y0):
        size, pitch = self.size, self.pitch
        cell = kit.cell("cmim", w=um(size), l=um(size))
        rows = self.units + 2
        sides = [(None, "VSS")] + self.columns + [(None, "VSS")]
        stubs = []
        for column, (top, bottom) in enumerate(sides):
            left = x0 + column * pitch

            # mirror the right half's wiring about the array's axis
            mirrored = column >= len(sides) / 2

            def x(offset):
                return left + (size + 1.2 - offset if mirrored else offset)

            for row in range(rows):
                base = y0 + row * pitch
                drawing.place(cell, left + 0.6, base + 0.6)
                live = top is not None and 0 < row < rows - 1
                if live:
                    drawing.square("TopVia2", x(size - 2.4), base + 0.6 + size / 2, TOP_VIA2)
                else:
                    # tie the dummy's top plate to its bottom plate beside the MIM
                    # The two halves use different heights, so that ties facing
                    # each other across the axis keep the TopMetal1 space.
                    middle = base + 0.6 + size / 2 + (6.0 if mirrored else -6.0)
                    drawing.box("Metal5", x(size + 0.95), middle - 0.6, x(size + 1.85), middle + 0.6)
                    drawing.box("TopMetal1", x(size - 1.0), middle - 1.0, x(size + 1.95), middle + 1.0)
                    drawing.square("TopVia1", x(size + 1.3), middle, TOP_VIA1)

            # join the bottom plates down the column's outer edge
            drawing.box("Metal5", x(0), y0, x(2.4), y0 + (rows - 1) * pitch + size + 1.2)
            stubs.append((bottom, x(1.0), y0, "m5"))
            if top is not None:
                drawing.box("TopMetal2", x(size - 4.4), y0 + 0.6, x(size - 0.4),
                            y0 + (rows - 1) * pitch + 0.6 + size)
                stubs.append((top, x(size - 2.4), y0 + 0.6, "tm2"))
        return (len(sides) - 1) * pitch + size + 2.0, (rows - 1) * pitch + size + 1.2, stubs


# ---------------------------------------------------------------------------
# rows, channels and trunks

class Row:
    """Items left to right over one channel. A centred row shares its axis with the other centred rows."""

    def __init__(self, items, kind=None, centred=False):
        self.items, self.kind, self.centred = items, kind, centred


def spacing(left, right):
    return max(getattr(left, "margin", SLOT_GAP), getattr(right, "margin", SLOT_GAP))


def stack_tracks(nets, y):
    """Metal4 tracks (net, centre, height) in order from y up, and the y above the last."""
    tracks = []
    for net in nets:
        height = wire_width(net)
        guard = guard_space(net)
        y += guard
        tracks.append((net, y + height / 2, height))
        y += height + TRACK_PITCH - PAD + guard
    return tracks, y


def draw_tracks(drawing, tracks, ends, trunks):
    """Each Metal4 track over its net's ends, with a via to each of the net's trunks.

    A pair's two tracks both take the span of the pair, and the shield the span of all.
    ends maps a net to (left, right), trunks a net to the (x, width) of the trunks it meets.
    """
    widest = (min(lo for lo, _ in ends.values()), max(hi for _, hi in ends.values()))
    for net, centre, height in tracks:
        lo, hi = widest if net == SHIELD else ends[net]
        if PARTNER.get(net) in ends:
            lo, hi = min(lo, ends[PARTNER[net]][0]), max(hi, ends[PARTNER[net]][1])
        for x, width in trunks.get(net, []):
            for dx in ((-0.25, 0.25) if width >= WIDE else (0,)):
                drawing.via(4, 5, x + dx, centre)
        drawing.box("Metal4", lo - PAD / 2, centre - height / 2, hi + PAD / 2, centre + height / 2)


class Builder:
    """Rows of items, each over a channel of Metal4 tracks, joined by Metal5 trunks at the left."""

    def __init__(self, layout, kit, name, rows, ports):
        self.layout = layout
        self.drawing = Drawing(layout, name)
        self.kit, self.rows, self.ports = kit, rows, ports

    def place_row(self, drawing, row, x, y):
        """Draw one row's items from x, and give its extent, MOS extent and stubs."""
        stubs, height, mos = [], 0.0, []
        previous = None
        for item in row.items:
            if previous is not None:
                x += spacing(previous, item)
            width, item_height, item_stubs = item.draw(drawing, self.kit, x, y)
            if isinstance(item, Mos):
                mos.append((x, x + width, item_height))
            stubs += item_stubs
            x += width
            height = max(height, item_height)
            previous = item
        return x, height, mos, stubs

    def widths(self):
        """Each row's width, measured by drawing it into a scratch cell."""
        scratch = Drawing(self.layout, "scratch")
        widths = [self.place_row(scratch, row, 0.0, 0.0)[0] for row in self.rows]
        self.layout.delete_cell(scratch.cell.cell_index())
        return widths

    def build(self):
        drawing = self.drawing
        widths = self.widths()
        axis = max([width for width, row in zip(widths, self.rows) if row.centred] or [0]) / 2
        y = 0.0
        channels = []

        # draw rows bottom up, leaving room for each channel first
        for row, width in zip(self.rows, widths):
            supply = {"nmos": {"VSS"}, "pmos": {"VDD"}}.get(row.kind, set())
            nets = ordered({net for item in row.items for net in self.item_nets(item)} | supply | {SHIELD}, shields=True)
            channel, y = stack_tracks(nets, y)
            y += 3.0 if row.kind else 4.0
            if row.kind:
                y += 2.5
            x = axis - width / 2 if row.centred else 0.0
            _, height, mos, stubs = self.place_row(drawing, row, x, y)
            if mos:
                stubs += self.taps(row.kind, y, mos[0][0], mos[-1][1], max(top for _, _, top in mos))
            channels.append((channel, stubs))
            y += height + 4.0

        # join each net's tracks through a trunk left of the rows
        counts = {}
        for channel, _ in channels:
            for net, _, _ in channel:
                counts[net] = counts.get(net, 0) + 1
        trunk_nets = ordered(net for net in counts if counts[net] > 1 or net in self.ports)
        trunk_x = {}
        x = -3.0
        for net in reversed(trunk_nets):
            width = wire_width(net)
            guard = guard_space(net)
            x -= width / 2 + guard
            trunk_x[net] = (x, width)
            x -= width / 2 + TRUNK_PITCH - PAD + guard
        spans = {}
        for channel, stubs in channels:
            track_y = {}
            for net, centre, height in channel:
                track_y.setdefault(net, (centre, height))
            for net, sx, sy, kind in stubs:
                centre, height = track_y[net]
                self.stub(net, sx, sy, kind, centre, height)
            ends = {}
            for net, _, _ in channel:
                xs = [sx for n, sx, _, _ in stubs if n == net]
                if net in trunk_x:
                    xs.append(trunk_x[net][0])
                ends[net] = (min(xs), max(xs))
            draw_tracks(drawing, channel, ends, {net: [column] for net, column in trunk_x.items()})
            for net, centre, _ in channel:
                if net in trunk_x:
                    spans.setdefault(net, []).append(centre)
        self.trunks = {}
        for net, (tx, tw) in trunk_x.items():
            ys = spans[net]
            drawing.box("Metal5", tx - tw / 2, min(ys) - PAD, tx + tw / 2, max(ys) + PAD)
            self.trunks[net] = (tx, tw, min(ys) - PAD)
            if net in self.ports:
                drawing.label("Metal5", net, tx, min(ys))
        return drawing.cell

    def item_nets(self, item):
        if isinstance(item, Mos):
            return {item.drain, item.gate, item.source}
        if isinstance(item, Capacitor):
            return {item.top, item.bottom}
        if isinstance(item, FeedbackArray):
            return {net for pair in item.columns for net in pair} | {"VSS"}
        raise TypeError(item)

    def taps(self, kind, y0, left, right, height):
        """Substrate or well ties under and over the transistors of a row, and their well."""
        drawing = self.drawing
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

    def stub(self, net, x, y, kind, centre, height):
        drawing = self.drawing
        if kind == "m3":
            drawing.square("Via2", x, y, VIA)
            drawing.box("Metal3", x - PAD / 2, y + PAD / 2, x + PAD / 2, centre - height / 2)
            drawing.square("Via3", x, centre, VIA)
        elif kind == "m5":
            drawing.box("Metal5", x - 1.0, y, x + 1.0, centre - height / 2)
            drawing.square("Via4", x, centre, VIA)
        else:
            if kind == "tm2":
                drawing.box("TopMetal2", x - 2.0, y, x + 2.0, centre - 1.0)
                drawing.square("TopVia2", x, centre, TOP_VIA2)
                drawing.box("TopMetal1", x - 1.0, centre - 1.0, x + 1.0, centre + 1.0)
            else:
                drawing.box("TopMetal1", x - 1.0, y, x + 1.0, centre - 1.0)
            drawing.square("TopVia1", x, centre, TOP_VIA1)
            drawing.square("Metal5", x, centre, 0.8)
            drawing.square("Via4", x, centre, VIA)


# ---------------------------------------------------------------------------
# cells

def ota_rows():
    rows = []
    for a_name, b_name, pattern in OTA_ROWS:
        a = OTA_DEVICES[a_name]
        b = OTA_DEVICES[b_name] if b_name else a
        items = []
        for n, letter in enumerate(pattern):
            if letter == "D":
                kind, _, _, _, finger, length, _ = a
                items.append(Mos(f"dummy{n}", kind, "VSS" if kind == "nmos" else "VDD",
                                 "VSS" if kind == "nmos" else "VDD", "VSS" if kind == "nmos" else "VDD",
                                 finger, length, 1))
            else:
                name = a_name if letter == "A" else b_name
                kind, drain, gate, source, finger, length, fingers = OTA_DEVICES[name]
                items.append(Mos(name, kind, drain, gate, source, finger, length, fingers))
        rows.append(Row(items, a[0], centred=True))
    return rows


def network_devices():
    devices = []
    for name, out, source, wn, wp in NETWORK_INVERTERS:
        devices.append(Mos(name + "N", "nmos", out, source, "VSS", wn, 0.13, 1))
        devices.append(Mos(name + "P", "pmos", out, source, "VDD", wp, 0.13, 1))
    for name, kind, drain, gate, source, w, length, fingers in NETWORK_SINGLES:
        devices.append(Mos(name, kind, drain, gate, source, w / fingers, length, fingers))
    for name, a, b, gate, gate_b, wn, wp, (ngn, ngp) in NETWORK_GATES:
        devices.append(Mos(name + "N", "nmos", a, gate, b, wn / ngn, 0.13, ngn))
        devices.append(Mos(name + "P", "pmos", a, gate_b, b, wp / ngp, 0.13, ngp))
    return devices


def network_rows():
    devices = network_devices()
    nmos = [device for device in devices if device.kind == "nmos"]
    pmos = [device for device in devices if device.kind == "pmos"]
    small = [Capacitor(*entry) for entry in SMALL_CAPS]
    sensor = [Capacitor(*entry) for entry in SENSOR_CAPS]
    array = FeedbackArray(FEEDBACK_COLUMNS, FEEDBACK_UNITS, FEEDBACK_SIZE)
    return [
        Row(small[:3] + nmos + small[3:], "nmos", centred=True),
        Row(sensor[:2] + pmos + sensor[2:], "pmos", centred=True),
        Row([array], centred=True),
    ]


# ---------------------------------------------------------------------------
# assembly

CORE_PORTS = "PM DT DB OUTP OUTN VCM RST RSTW RNG PRE RFSH VBN VBNC VBP VBPC VCTL VDD VSS".split()
# the OTA's nets by the core's names
OTA_NETS = {"INP": "PM", "INN": "INX"}
CELL_GAP = 6.0
CHANNEL_GAP = 3.0
PIN_HEIGHT = 1.0


def assemble(layout, ota, network):
    """The OTA mirrored beside the network, trunks facing, joined by a channel of tracks below both."""
    drawing = Drawing(layout, "ca_core")
    ota_box, network_box = ota.drawing.cell.dbbox(), network.drawing.cell.dbbox()

    # place the OTA mirrored, its trunks on its right
    ota_shift = ota_box.left
    network_shift = CELL_GAP - network_box.left
    drawing.place(ota.drawing.cell, ota_shift, 0.0, rotation=2, mirror=True)
    drawing.place(network.drawing.cell, network_shift, 0.0)

    # list each net's trunks in the core's frame: (x, width, bottom)
    trunks = {}
    for net, (x, width, bottom) in ota.trunks.items():
        trunks.setdefault(OTA_NETS.get(net, net), []).append((ota_shift - x, width, bottom))
    for net, (x, width, bottom) in network.trunks.items():
        trunks.setdefault(net, []).append((x + network_shift, width, bottom))
    shared = {net for net, columns in trunks.items() if len(columns) == 2}

    # stack the channel's tracks below both cells
    tracks, top = stack_tracks(ordered(shared | {SHIELD}, shields=True), 0.0)
    shift = min(ota_box.bottom, network_box.bottom) - CHANNEL_GAP - top
    tracks = [(net, centre + shift, height) for net, centre, height in tracks]
    ends = {net: (min(x for x, _, _ in trunks[net]), max(x for x, _, _ in trunks[net])) for net in shared}

    # draw each track between its two trunks
    draw_tracks(drawing, tracks, ends, {net: [(x, width) for x, width, _ in trunks[net]] for net in shared})
    lowest = {net: min(centre for name, centre, _ in tracks if name == net) for net in shared}

    # run each shared trunk down to its lowest track
    for net in sorted(shared):
        for x, width, bottom in trunks[net]:
            drawing.box("Metal5", x - width / 2, lowest[net] - PAD, x + width / 2, bottom + PIN_HEIGHT)

    # label the ports on the top cell, on the network's trunk where both cells have one
    for net in CORE_PORTS:
        x, width, bottom = trunks[net][-1]
        if net not in shared:
            drawing.box("Metal5", x - width / 2, bottom, x + width / 2, bottom + PIN_HEIGHT)
        drawing.label("Metal5", net, x, bottom + PIN_HEIGHT / 2)
    return drawing.cell


def main():
    os.makedirs(OUTPUT, exist_ok=True)
    layout = pya.Layout()
    layout.dbu = 0.001
    kit = Kit(layout)
    builders = {}
    for name, rows, ports in (("ota_fc", ota_rows(), OTA_PORTS), ("ca_network", network_rows(), NETWORK_PORTS)):
        print(f"drawing {name}")
        builders[name] = Builder(layout, kit, name, rows, ports)
        builders[name].build()

    # write each cell with its PCells, then the assembly
    print("joining ota_fc and ca_network into ca_core")
    top = assemble(layout, builders["ota_fc"], builders["ca_network"])
    for cell in [builder.drawing.cell for builder in builders.values()] + [top]:
        path = os.path.join(OUTPUT, f"{cell.name}.gds")
        cell.write(path)
        box = cell.dbbox()
        print(f"wrote {path}: {box.width():.1f} x {box.height():.1f} um")


main()
