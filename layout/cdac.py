# Capacitor DAC layout

import math
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import OUTPUT, PAD, VIA, Drawing, Kit, um  # noqa: E402

SCHEMATIC = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "analog", "cdac.spice")

# unit array, um
UNIT = 3.6
COLUMNS, ROWS = 16, 8
PITCH = 7.6
PLATE = 0.6
SQUARE = (0.54, 3.06)
LANE_START = 4.6
LANE_PITCH = 0.5
LANE_WIDTH = 0.24
TOP_VIA1 = 0.42
TOP_WIDTH = 1.9

# switch banks, um
STUB_PITCH = 0.7
SLOT = 3 * STUB_PITCH + 0.2
SLOT_GAP = 0.8
GROUP_GAP = 3.0
TRACK_PITCH = 0.62
TRUNK_PITCH = 0.7
CHANNEL_MARGIN = 0.9

BITS = range(6, -1, -1)
SELECTORS = ("SEL2", "SEL1", "SEL0")


# ---------------------------------------------------------------------------
# schematic

def read_schematic():
    """Every device of the subcircuit as name: (nodes, model, parameters)."""
    devices = {}
    with open(SCHEMATIC) as handle:
        for line in handle:
            line = line.split(";")[0].strip()
            if not line.startswith("X"):
                continue
            fields = line.split()
            params = dict(field.split("=") for field in fields if "=" in field)
            words = [field for field in fields[1:] if "=" not in field]
            devices[fields[0]] = (words[:-1], words[-1], params)
    return devices


def microns(text):
    return float(text.rstrip("u"))


# ---------------------------------------------------------------------------
# unit placement

def unit_map():
    """The bit of every live unit of the P array by (column, row), "T" for the terminating unit.

    Bit 6 takes the checkerboard. The other units go by point-symmetric pairs,
    nearest the centre first, so every bit's centroid is the array's centre.
    """
    bits = {(c, r): 6 for c in range(COLUMNS) for r in range(ROWS) if (c + r) % 2 == 0}
    cx, cy = (COLUMNS - 1) / 2, (ROWS - 1) / 2
    pairs = sorted({tuple(sorted([(c, r), (COLUMNS - 1 - c, ROWS - 1 - r)]))
                    for c in range(COLUMNS) for r in range(ROWS) if (c + r) % 2},
                   key=lambda pair: (math.hypot(pair[0][0] - cx, pair[0][1] - cy), pair))

    # pair the terminating unit with bit 0 at the centre
    (a, b), rest = pairs[0], pairs[1:]
    bits[a], bits[b] = 0, "T"
    order = [1] + [2] * 2 + [3] * 4 + [4] * 8 + [5] * 16
    for pair, bit in zip(rest, order):
        for position in pair:
            bits[position] = bit
    return bits


def bottom_net(side, bit):
    return "VCM" if bit == "T" else f"B{side}{bit}"


# ---------------------------------------------------------------------------
# transistors

class Mos:
    def __init__(self, name, devices, kit):
        (drain, gate, source, bulk), model, params = devices[name]
        self.name, self.drain, self.gate, self.source, self.bulk = name, drain, gate, source, bulk
        self.kind = "pmos" if "pmos" in model else "nmos"
        self.width = microns(params["w"])
        self.fingers = int(params.get("ng", 1))
        self.finger = self.width / self.fingers
        self.length = microns(params["l"])
        self.kit = kit
        strips = kit.columns(kit.cell(self.kind, w=um(self.width), l=um(self.length), ng=self.fingers), "Metal1")
        self.slot = max(strips[-1][1] + 0.07, SLOT)
        self.height = self.finger + 1.4

    def draw(self, drawing, x0, y0):
        _, top = drawing.place_mos(self.kit, self.kind, self.width, self.length, self.fingers, x0, y0, self.slot)
        return [(self.source, x0 + 0.2, y0 - 0.595), (self.drain, x0 + 0.2 + STUB_PITCH, top + 0.595),
                (self.gate, x0 + 0.2 + 2 * STUB_PITCH, top + 1.2)]


class Group:
    """Transistors of one kind side by side, with their ties below and above."""

    def __init__(self, devices):
        self.devices = devices
        self.kind = devices[0].kind
        bulks = {device.bulk for device in devices}
        if len(bulks) != 1 or any(device.kind != self.kind for device in devices):
            raise ValueError(f"group {[device.name for device in devices]} mixes kinds or wells")
        self.bulk = bulks.pop()
        self.width = sum(device.slot for device in devices) + SLOT_GAP * (len(devices) - 1)
        self.height = max(device.height for device in devices)
        self.left = 0.0

    def draw(self, drawing, kit, y0, up):
        stubs = []
        x = self.left
        for device in self.devices:
            stubs += device.draw(drawing, x, y0)
            x += device.slot + SLOT_GAP
        right = self.left + self.width

        # tie the substrate or well on both sides of the transistors
        name = "ptap1" if self.kind == "nmos" else "ntap1"
        cell = kit.cell(name, w=um(self.width + 1.0), l="1u")
        via_x = self.left - 0.6
        bases = (y0 - 2.3, y0 + self.height + 0.6)
        for base in bases:
            drawing.place(cell, self.left - 1.0, base)
            for x in (via_x, via_x + 0.45):
                drawing.box("Metal1", x - 0.145, base + 0.35, x + 0.145, base + 0.65)
                drawing.square("Via1", x, base + 0.5, VIA)
            drawing.box("Metal2", via_x - 0.2, base + 0.345, via_x + 0.6, base + 0.655)
            drawing.square("Via2", via_x, base + 0.5, VIA)
        drawing.box("Metal3", via_x - PAD / 2, bases[0] + 0.345, via_x + PAD / 2, bases[1] + 0.655)
        if self.kind == "pmos":
            drawing.box("NWell", self.left - 1.6, y0 - 2.9, right + 0.6, y0 + self.height + 2.2)
        far = bases[0] if up else bases[1]
        return stubs + [(self.bulk, via_x, far + 0.5)]


class Row:
    def __init__(self, groups, up):
        self.groups, self.up = groups, up
        self.height = max(group.height for group in groups)

    def extent(self):
        """Below and above y0, the room that the row's ties and wells take."""
        return 3.0, self.height + 2.3

    def draw(self, drawing, kit, y0):
        stubs = []
        for group in self.groups:
            stubs += group.draw(drawing, kit, y0, self.up)
        return stubs


# ---------------------------------------------------------------------------
# channels

class Channel:
    """Metal4 tracks between two rows, one a net, packed where their spans allow."""

    def __init__(self):
        self.points = {}

    def add(self, net, x):
        self.points.setdefault(net, []).append(x)

    def span(self, net):
        """A track's ends, long enough for a port's lone stub to have its area and label."""
        xs = self.points[net]
        return min(xs), max(max(xs), min(xs) + 1.0)

    def pack(self):
        spans = sorted(self.span(net) + (net,) for net in self.points)
        ends = []
        self.slot = {}
        for lo, hi, net in spans:
            for k, end in enumerate(ends):
                if end + 1.2 < lo:
                    ends[k] = hi
                    self.slot[net] = k
                    break
            else:
                self.slot[net] = len(ends)
                ends.append(hi)
        self.count = len(ends)
        return 2 * CHANNEL_MARGIN + (self.count - 1) * TRACK_PITCH

    def place(self, bottom):
        self.y = {net: bottom + CHANNEL_MARGIN + k * TRACK_PITCH for net, k in self.slot.items()}

    def draw(self, drawing):
        for net in self.points:
            y = self.y[net]
            lo, hi = self.span(net)
            drawing.box("Metal4", lo - PAD / 2, y - PAD / 2, hi + PAD / 2, y + PAD / 2)

    def stub(self, drawing, net, x, y):
        """A Metal3 stub from a strap at (x, y) to the net's track."""
        track = self.y[net]
        drawing.square("Via2", x, y, VIA)
        drawing.box("Metal3", x - PAD / 2, min(y, track) - PAD / 2, x + PAD / 2, max(y, track) + PAD / 2)
        drawing.square("Via3", x, track, VIA)


# ---------------------------------------------------------------------------
# the cell

class Cdac:
    def __init__(self, layout):
        self.layout = layout
        self.kit = Kit(layout)
        self.drawing = Drawing(layout, "cdac")
        self.devices = read_schematic()
        self.bits = unit_map()

    def mos(self, name):
        return Mos(name, self.devices, self.kit)

    def banks(self):
        """Switch rows below the arrays and the decoder and selector rows below them."""

        # lay out each bit's switches from the array's outer edge toward the axis
        switch_p, switch_n = [], []
        x = 0.0
        for bit in BITS:
            pmos = Group([self.mos(f"X{role}{bit}") for role in ("PPH", "PPL", "PPM")])
            nmos = Group([self.mos(f"X{role}{bit}") for role in ("NPL", "NPM")])
            for group in (pmos, nmos):
                group.left = x
                x += group.width + GROUP_GAP
            switch_p += [pmos, nmos]
        shift = -x - self.axis_gap
        for group in switch_p:
            group.left += shift

        # mirror the P bank for the N side's own switches
        for group in switch_p:
            twin = Group([self.mos(device.name[:2] + "N" + device.name[3:]) for device in reversed(group.devices)])
            twin.left = -(group.left + group.width)
            switch_n.append(twin)
        centre = Group([self.mos("XPSEL0L")])
        centre.left = -centre.width / 2
        row1 = Row([group for group in switch_p + switch_n if group.kind == "pmos"] + [centre], up=False)
        row2 = Row([group for group in switch_p + switch_n if group.kind == "nmos"], up=True)

        # lay out decoders and selectors, the selectors among them
        sections = []
        for bit in (6, 5, 4, 3, None, 2, 1, 0):
            if bit is None:
                pmos = [self.mos(f"XP{sel}{suffix}") for sel in SELECTORS for suffix in ("I", "")]
                nmos = [self.mos(f"XN{sel}{suffix}") for sel in SELECTORS for suffix in ("I", "")]
            else:
                pmos = [self.mos(f"X{role}{bit}{suffix}") for role, suffix in
                        (("PHI", ""), ("PLI", ""), ("PZ", "A"), ("PZ", "B"), ("PZI", ""))]
                nmos = [self.mos(f"X{role}{bit}{suffix}") for role, suffix in
                        (("NHI", ""), ("NLI", ""), ("NZ", "A"), ("NZ", "B"), ("NZI", ""))]
            sections += [Group(pmos), Group(nmos)]
        x = 0.0
        for group in sections:
            group.left = x
            x += group.width + GROUP_GAP
        for group in sections:
            group.left -= (x - GROUP_GAP) / 2
        row3 = Row([group for group in sections if group.kind == "pmos"], up=False)
        row4 = Row([group for group in sections if group.kind == "nmos"], up=True)
        return row1, row2, row3, row4

    def build(self):
        drawing = self.drawing
        placed = {name for name in self.devices if not name.startswith("XC")}

        # size the trunk corridor on the axis
        trunk_nets = ["VSS", "VH", "VL", "SEL0B", "T3"]
        for bit in BITS:
            trunk_nets += [f"{net}{bit}" for net in ("BH", "BL", "BHB", "BLB", "Z", "ZB")]
        corridor = (len(trunk_nets) - 1) * TRUNK_PITCH
        trunk_x = {net: -corridor / 2 + k * TRUNK_PITCH for k, net in enumerate(trunk_nets)}
        self.axis_gap = corridor / 2 + 4.0

        row1, row2, row3, row4 = self.banks()
        drawn = {device.name for row in (row1, row2, row3, row4) for group in row.groups for device in group.devices}
        if drawn != placed:
            raise RuntimeError(f"drawn and schematic transistors differ: {sorted(drawn ^ placed)}")

        # collect the points of both channels
        upper, lower = Channel(), Channel()
        channel_of = {}
        for row, channel in ((row1, upper), (row2, upper), (row3, lower), (row4, lower)):
            scratch = Drawing(self.layout, "scratch")
            for net, x, _ in row.draw(scratch, self.kit, 0.0):
                channel.add(net, x)
            self.layout.delete_cell(scratch.cell.cell_index())
            channel_of[id(row)] = channel
        for net, x in trunk_x.items():
            upper.add(net, x)
            lower.add(net, x)

        # find the array's bottom-plate lanes and drops
        lanes = self.lanes()
        for side in ("P", "N"):
            sign = 1 if side == "P" else -1
            for bit, x, _, _ in lanes:
                upper.add(bottom_net(side, bit), sign * x)
            upper.add("VSS", sign * self.ring_drop_x())

        # stack rows, channels and the array bottom up
        lower_height, upper_height = lower.pack(), upper.pack()
        below4, above4 = row4.extent()
        y4 = below4
        lower.place(y4 + above4)
        below3, above3 = row3.extent()
        y3 = y4 + above4 + lower_height + below3
        below2, above2 = row2.extent()
        y2 = y3 + above3 + 2.0 + below2
        upper.place(y2 + above2)
        below1, above1 = row1.extent()
        y1 = y2 + above2 + upper_height + below1
        exit_y = y1 + above1 + 1.5
        base_y = exit_y + 0.5 + PLATE

        # draw the devices and their stubs
        for row, y0 in ((row1, y1), (row2, y2), (row3, y3), (row4, y4)):
            channel = channel_of[id(row)]
            for net, x, y in row.draw(drawing, self.kit, y0):
                channel.stub(drawing, net, x, y)
        upper.draw(drawing)
        lower.draw(drawing)

        # join the channels through the trunks
        for net, x in trunk_x.items():
            top, bottom = upper.y[net], lower.y[net]
            drawing.box("Metal5", x - PAD / 2, bottom, x + PAD / 2, top)
            drawing.via(4, 5, x, top)
            drawing.via(4, 5, x, bottom)

        # draw both arrays and drop their lanes to the upper channel
        for side in ("P", "N"):
            self.array(side, base_y, lanes, exit_y, upper)

        # label the ports on their tracks
        ports = ["VCM", "REFP", "REFN", "T6", "T2", "T5", "T3", "VDD", "VSS"] + list(SELECTORS)
        ports += [f"{name}{bit}" for name in ("BH", "BL") for bit in BITS]
        for net in ports:
            channel = upper if net == "VCM" else lower
            drawing.label("Metal4", net, min(channel.points[net]), channel.y[net])
        return drawing.cell

    def ring_drop_x(self):
        """The x of the P ring's drop to VSS, under its outer dummy column."""
        return self.column_x(0) + UNIT / 2

    def column_x(self, column):
        """The MIM's left edge of an array column in the P array, dummies at 0 and COLUMNS + 1."""
        return -self.axis_gap - 4.95 - (COLUMNS + 1) * PITCH + column * PITCH

    def lanes(self):
        """Each bottom-plate lane of the P array as (bit, x, top row, stagger)."""
        lanes = []
        for c in range(COLUMNS):
            present = sorted({self.bits[c, r] for r in range(ROWS)}, key=lambda bit: -1 if bit == "T" else bit,
                             reverse=True)
            for k, bit in enumerate(present):
                top = max(r for r in range(ROWS) if self.bits[c, r] == bit)
                lanes.append((bit, self.column_x(c + 1) + LANE_START + k * LANE_PITCH, top, k % 2))
        return lanes

    def array(self, side, base_y, lanes, exit_y, channel):
        drawing = self.drawing
        sign = 1 if side == "P" else -1
        cell = self.kit.cell("cmim", w=um(UNIT), l=um(UNIT))
        top_net = "TOP" + side

        def box(layer, x1, y1, x2, y2):
            drawing.box(layer, sign * x1, y1, sign * x2, y2)

        def unit(column, row):
            x, y = self.column_x(column), base_y + row * PITCH
            drawing.place(cell, x if side == "P" else -x - UNIT, y)
            return x, y

        # place the live units, each joined to its lane
        for c in range(COLUMNS):
            column_lanes = [lane for lane in lanes if self.column_x(c + 1) < lane[1] < self.column_x(c + 2)]
            for r in range(ROWS):
                bit = self.bits[c, r]
                x, y = unit(c + 1, r + 1)
                lane = next(lx for b, lx, _, _ in column_lanes if b == bit)
                middle = y + UNIT / 2
                box("Metal5", x + UNIT + PLATE - 0.1, middle - PAD / 2, lane + PAD / 2, middle + PAD / 2)
                drawing.via(4, 5, sign * lane, middle)

            # join the column's top plates on TopMetal1 up to the bar
            x = self.column_x(c + 1)
            bottom = base_y + PITCH - (PITCH - UNIT - 2 * PLATE) / 2 - PLATE
            top = base_y + ROWS * PITCH + UNIT + PLATE + 0.1
            box("TopMetal1", x + SQUARE[0], bottom, x + SQUARE[1], top + TOP_WIDTH)

            # run each lane down past the dummy row and drop it to its track
            # Neighbouring lanes change layer 0.7 um apart, so that their via pads keep their space.
            for bit, lx, top_row, stagger in column_lanes:
                lane_top = base_y + (top_row + 1) * PITCH + UNIT / 2
                change = exit_y - 0.7 * stagger
                box("Metal4", lx - LANE_WIDTH / 2, change, lx + LANE_WIDTH / 2, lane_top)
                track = channel.y[bottom_net(side, bit)]
                drawing.via(4, 5, sign * lx, change)
                box("Metal5", lx - LANE_WIDTH / 2, track, lx + LANE_WIDTH / 2, change)
                drawing.via(4, 5, sign * lx, track)

        # join the columns on a bar between the last row and the dummies
        bar = base_y + ROWS * PITCH + UNIT + PLATE + 0.1
        box("TopMetal1", self.column_x(1) + SQUARE[0], bar, self.column_x(COLUMNS) + SQUARE[1], bar + TOP_WIDTH)
        drawing.label("TopMetal1", top_net, sign * (self.column_x(1) + 1.8), bar + TOP_WIDTH / 2)

        # ring the array with dummies, both plates on VSS
        ring = [(c, 0) for c in range(COLUMNS + 2)] + [(c, ROWS + 1) for c in range(COLUMNS + 2)]
        ring += [(0, r) for r in range(1, ROWS + 1)] + [(COLUMNS + 1, r) for r in range(1, ROWS + 1)]
        for c, r in ring:
            x, y = unit(c, r)
            middle = y + UNIT / 2
            box("TopMetal1", x + UNIT - 1.6, middle - 1.0, x + UNIT + 1.35, middle + 1.0)
            box("Metal5", x + UNIT + 0.35, middle - 0.6, x + UNIT + 1.25, middle + 0.6)
            drawing.square("TopVia1", sign * (x + UNIT + 0.7), middle, TOP_VIA1)

            # bridge the plates to the next dummy along the ring
            if r in (0, ROWS + 1) and c < COLUMNS + 1:
                box("Metal5", x + UNIT, y + 0.6, x + PITCH, y + UNIT - 0.6)
            if c in (0, COLUMNS + 1) and r < ROWS + 1:
                box("Metal5", x + 0.6, y + UNIT, x + UNIT - 0.6, y + PITCH)

        # drop the ring to VSS
        x = self.ring_drop_x()
        track = channel.y["VSS"]
        box("Metal5", x - 0.6, track, x + 0.6, base_y)
        drawing.via(4, 5, sign * x, track)


def main():
    os.makedirs(OUTPUT, exist_ok=True)
    layout = pya.Layout()
    layout.dbu = 0.001
    print("drawing cdac")
    cell = Cdac(layout).build()
    path = os.path.join(OUTPUT, "cdac.gds")
    cell.write(path)
    box = cell.dbbox()
    print(f"wrote {path}: {box.width():.1f} x {box.height():.1f} um, {box.width() * box.height():.0f} um2")


main()
