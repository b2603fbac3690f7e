# Reference ladder layout

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import OUTPUT, PAD, VIA, Drawing, Kit, um  # noqa: E402

# segments, um
SEGMENT_WIDTH = 10.0
SEGMENT_LENGTH = 42.08
SEGMENT_PITCH = 11.0
HEAD = 0.28

# Row left to right: a dummy, R8 down to R1, a dummy. Each join is (left, right,
# net, side), and R8 and R1 meet the sleep switches at their top heads.
SEGMENTS = ["dummy", "XR8", "XR7", "XR6", "XR5", "XR4", "XR3", "XR2", "XR1", "dummy"]
JOINS = [
    (1, 2, "T7", "bottom"), (2, 3, "T6", "top"), (3, 4, "T5", "bottom"), (4, 5, "VCM", "top"),
    (5, 6, "T3", "bottom"), (6, 7, "T2", "top"), (7, 8, "T1", "bottom"),
]
PORT_JOINS = {"T6", "T5", "VCM", "T3", "T2"}

# wiring, um
SWITCH_GAP = 3.0
RAIL_WIDTH = 1.0
TRACK = 0.5
RAILS = {"VSS": -2.1, "PD": -3.8, "VDD": -5.3}
BOTTOM = -7.0
TOP = SEGMENT_LENGTH + 6.0
VCM_TRACK = SEGMENT_LENGTH + 4.0
CAPACITOR = 50.0


def segment_x(index):
    return index * SEGMENT_PITCH


def head_y(side):
    return -HEAD if side == "bottom" else SEGMENT_LENGTH + HEAD


class Mos:
    """A multi-finger device with Metal2 straps: source below, drain and gate above."""

    def __init__(self, drawing, kit, kind, width, length, fingers, x0, y0, slot=0.0):
        strap, top = drawing.place_mos(kit, kind, width, length, fingers, x0, y0, slot)
        self.left = x0
        self.right = x0 + strap
        self.source = y0 - 0.595
        self.drain = top + 0.595
        self.gate = top + 1.2
        self.top = top + 1.4


def stack(drawing, lower, upper, x, y):
    """A via stack whose inner pads are long enough for the metal area rule."""
    drawing.via(lower, upper, x, y)
    for number in range(lower + 1, upper):
        drawing.box(f"Metal{number}", x - PAD / 2, y - 0.3, x + PAD / 2, y + 0.3)


def tap(drawing, kit, kind, left, right, y0, via_x):
    """A substrate or well tie from left to right, with a via stack to Metal3 at via_x."""
    name = "ptap1" if kind == "p" else "ntap1"
    drawing.place(kit.cell(name, w=um(right - left), l="1u"), left, y0)
    stack(drawing, 1, 3, via_x, y0 + 0.5)
    return y0 + 0.5


def vertical(drawing, x, y1, y2, vias=()):
    """A Metal3 track, with a via to Metal2 at each y in vias."""
    drawing.wire("Metal3", x, y1, x, y2, PAD)
    for y in vias:
        drawing.square("Via2", x, y, VIA)
        drawing.square("Metal2", x, y, PAD)


def rail_drop(drawing, x, net):
    """Join a Metal3 track to its Metal4 rail."""
    drawing.via(3, 4, x, RAILS[net])


def draw_segments(drawing, kit):
    cell = kit.cell("rppd", w=um(SEGMENT_WIDTH), l=um(SEGMENT_LENGTH), b="0")
    for index in range(len(SEGMENTS)):
        drawing.place(cell, segment_x(index), 0.0)

    # join neighbouring heads on Metal1
    pins = []
    for left, right, net, side in JOINS:
        y = head_y(side)
        drawing.box("Metal1", segment_x(left) + 0.02, y - 0.15, segment_x(right) + SEGMENT_WIDTH - 0.02, y + 0.15)
        if net in PORT_JOINS:
            pins.append((net, segment_x(left) + SEGMENT_WIDTH + (SEGMENT_PITCH - SEGMENT_WIDTH) / 2, side))
    pins.append(("T8", segment_x(1) + SEGMENT_WIDTH / 2, "top"))
    pins.append(("T0", segment_x(8) + SEGMENT_WIDTH / 2, "top"))

    # bring each tap out to the cell's edge on Metal3
    for net, x, side in pins:
        y = head_y(side)
        stack(drawing, 1, 3, x, y)
        end = TOP if side == "top" else BOTTOM
        vertical(drawing, x, y, end)
        drawing.label("Metal3", net, x, end - 0.2 if side == "top" else end + 0.2)

    # tie the substrate under the row to VSS
    left, right = segment_x(0) - 1.0, segment_x(len(SEGMENTS) - 1) + SEGMENT_WIDTH + 1.0
    tap_y = RAILS["VSS"] - 0.5
    drawing.place(kit.cell("ptap1", w=um(right - left), l="1u"), left, tap_y)

    # tie both heads of each dummy to the substrate tap
    # The top head reaches its via above the switch straps, which pass at head height.
    for index in (0, len(SEGMENTS) - 1):
        x = segment_x(index)
        centre = x + SEGMENT_WIDTH / 2
        drawing.box("Metal1", x + 0.02, -HEAD, x + SEGMENT_WIDTH - 0.02, tap_y + 0.9)
        drawing.box("Metal1", centre - 1.0, SEGMENT_LENGTH + 0.13, centre + 1.0, SEGMENT_LENGTH + 1.5)
        stack(drawing, 1, 3, centre, SEGMENT_LENGTH + 1.2)
        stack(drawing, 1, 4, centre, RAILS["VSS"])
        vertical(drawing, centre, RAILS["VSS"], SEGMENT_LENGTH + 1.2)
    return segment_x(len(SEGMENTS) - 1) + SEGMENT_WIDTH


def draw_pmos_switch(drawing, kit):
    """REFP to T8 at the row's left end, with its well tie below."""
    drain_y = head_y("top")
    finger = 10.0
    x0 = segment_x(0) - SWITCH_GAP - 8.46
    y0 = drain_y - 0.595 - finger
    switch = Mos(drawing, kit, "pmos", 160, 0.13, 16, x0, y0)

    # run the drain strap to R8's top head
    r8 = segment_x(1) + SEGMENT_WIDTH / 2
    drawing.box("Metal2", switch.right, drain_y - 0.155, r8 + 2.0, drain_y + 0.155)
    for dx in (-1.5, 1.5):
        drawing.square("Via1", r8 + dx, drain_y, VIA)

    # well and its tie
    tie = tap(drawing, kit, "n", x0 - 1.0, switch.right, y0 - 2.3, x0 - 0.6)
    drawing.box("NWell", x0 - 1.6, y0 - 2.9, switch.right + 0.6, y0 + finger + 0.31)

    # source, gate and well down to the pins and rails
    vertical(drawing, x0 + 0.2, switch.source, BOTTOM, [switch.source])
    drawing.label("Metal3", "REFP", x0 + 0.2, BOTTOM + 0.2)
    vertical(drawing, x0 + 1.6, switch.gate, RAILS["PD"], [switch.gate])
    rail_drop(drawing, x0 + 1.6, "PD")
    vertical(drawing, x0 - 0.6, tie, RAILS["VDD"])
    rail_drop(drawing, x0 - 0.6, "VDD")
    return x0 - 1.6


def draw_nmos_switch(drawing, kit, row_right):
    """T0 to REFN at the row's right end, with the PD inverter below it."""
    drain_y = head_y("top")
    finger = 4.0
    x0 = row_right + SWITCH_GAP
    y0 = drain_y - 0.595 - finger
    switch = Mos(drawing, kit, "nmos", 64, 0.13, 16, x0, y0)

    # run the drain strap to R1's top head
    r1 = segment_x(8) + SEGMENT_WIDTH / 2
    drawing.box("Metal2", r1 - 2.0, drain_y - 0.155, x0, drain_y + 0.155)
    for dx in (-1.5, 1.5):
        drawing.square("Via1", r1 + dx, drain_y, VIA)

    # substrate tie below the switch
    tie_x = switch.right + 0.6
    tie = tap(drawing, kit, "p", x0, switch.right + 1.0, y0 - 2.3, tie_x)
    vertical(drawing, tie_x, tie, RAILS["VSS"])
    rail_drop(drawing, tie_x, "VSS")

    # source down to its pin
    vertical(drawing, x0 + 0.2, switch.source, BOTTOM, [switch.source])
    drawing.label("Metal3", "REFN", x0 + 0.2, BOTTOM + 0.2)

    # inverter, NMOS below PMOS, on four shared tracks
    left = x0 + 3.0
    slot = 2.9
    lower = Mos(drawing, kit, "nmos", 0.3, 0.13, 1, left, 20.0, slot)
    upper = Mos(drawing, kit, "pmos", 0.6, 0.13, 1, left, 24.0, slot)
    well_tie = tap(drawing, kit, "n", left, left + slot, upper.top + 1.0, left + 2.6)
    drawing.box("NWell", left - 0.8, upper.source - 0.1, left + slot + 0.6, well_tie + 1.1)

    vertical(drawing, left + 0.2, lower.source, RAILS["VSS"], [lower.source])
    rail_drop(drawing, left + 0.2, "VSS")
    vertical(drawing, left + 0.9, lower.drain, switch.gate, [lower.drain, upper.drain, switch.gate])
    vertical(drawing, left + 1.6, upper.gate, RAILS["PD"], [lower.gate, upper.gate])
    rail_drop(drawing, left + 1.6, "PD")
    vertical(drawing, left + 2.6, well_tie, RAILS["VDD"], [upper.source])
    rail_drop(drawing, left + 2.6, "VDD")
    return switch.right + 1.0, left + 2.6


def draw_capacitor(drawing, kit, x0):
    """VCM decoupling beside the row, bottom plate on VSS."""
    y0 = RAILS["VSS"] + 2.2
    drawing.place(kit.cell("cmim", w=um(CAPACITOR), l=um(CAPACITOR)), x0, y0)

    # bottom plate down to the VSS rail outside the MIM
    drawing.box("Metal5", x0, RAILS["VSS"] - 0.5, x0 + CAPACITOR, y0 - 0.6)
    x = x0 + 1.0
    while x < x0 + CAPACITOR - 1.0:
        drawing.square("Via4", x, RAILS["VSS"], VIA)
        x += 2.0

    # top plate from the VCM track through a TopVia1 left of the plate
    via_x = x0 - 2.1
    drawing.via(4, 5, via_x, VCM_TRACK)
    drawing.square("Metal5", via_x, VCM_TRACK, 0.8)
    drawing.square("TopVia1", via_x, VCM_TRACK, 0.42)
    drawing.box("TopMetal1", via_x - 1.0, VCM_TRACK - 1.0, x0 + 2.0, VCM_TRACK + 1.0)
    return via_x, x0 + CAPACITOR + 0.6


def main():
    os.makedirs(OUTPUT, exist_ok=True)
    layout = pya.Layout()
    layout.dbu = 0.001
    kit = Kit(layout)
    drawing = Drawing(layout, "ref_ladder")

    print("drawing ref_ladder")
    row_right = draw_segments(drawing, kit)
    left = draw_pmos_switch(drawing, kit)
    switch_right, inverter_right = draw_nmos_switch(drawing, kit, row_right)
    via_x, right = draw_capacitor(drawing, kit, switch_right + 4.0)

    # VCM from the middle join to the capacitor
    vcm_x = segment_x(4) + SEGMENT_WIDTH + (SEGMENT_PITCH - SEGMENT_WIDTH) / 2
    drawing.wire("Metal4", vcm_x, VCM_TRACK, via_x, VCM_TRACK, TRACK)
    drawing.square("Via3", vcm_x, VCM_TRACK, VIA)

    # rails
    drawing.wire("Metal4", segment_x(0) + SEGMENT_WIDTH / 2, RAILS["VSS"], right - 1.0, RAILS["VSS"], RAIL_WIDTH)
    drawing.wire("Metal4", left + 3.2, RAILS["PD"], inverter_right - 1.0, RAILS["PD"], TRACK)
    drawing.wire("Metal4", left + 1.0, RAILS["VDD"], inverter_right, RAILS["VDD"], RAIL_WIDTH)
    drawing.label("Metal4", "VSS", segment_x(0) + SEGMENT_WIDTH / 2, RAILS["VSS"])
    drawing.label("Metal4", "PD", left + 3.2, RAILS["PD"])
    drawing.label("Metal4", "VDD", left + 1.0, RAILS["VDD"])

    path = os.path.join(OUTPUT, "ref_ladder.gds")
    drawing.cell.write(path)
    box = drawing.cell.dbbox()
    print(f"wrote {path}: {box.width():.1f} x {box.height():.1f} um, {box.width() * box.height():.0f} um2")


main()
