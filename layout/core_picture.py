# Pictures of the drawn cores

import os
import sys

import pya

LAYOUT_DIR = os.environ.get("LAYOUT_DIR", "build/layout")
STYLE = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
WIDTH, HEIGHT = 1200, 560

# show the layers that carry the devices and their wiring
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (36, 0), (126, 0), (134, 0), (31, 0),
         (128, 0)}

SAR_CELLS = ("cdac", "boot_switch", "comparator", "ref_ladder")
GAP = 20.0


def gds_path(name):
    path = os.path.join(LAYOUT_DIR, f"{name}.gds")
    if not os.path.exists(path):
        raise FileNotFoundError(f"{path} is missing: draw it first with layout/{name}.py (make layout)")
    return path


def copy_cell(target, name):
    """Copy one GDS's top cell into the target layout under fresh subcell names."""
    source = pya.Layout()
    source.read(gds_path(name))
    tops = source.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{gds_path(name)} has {len(tops)} top cells, not one")
    cell = target.create_cell(name)
    cell.copy_tree(tops[0])
    return cell


def sar_core():
    """The DAC with the ladder below it and the comparator between the boot switches above it."""
    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("sar_core")
    cells = {name: copy_cell(layout, name) for name in SAR_CELLS}
    boxes = {name: cell.dbbox() for name, cell in cells.items()}

    def place(name, x, y, mirror=False):
        rotation = pya.DTrans.M90 if mirror else pya.DTrans.R0
        top.insert(pya.DCellInstArray(cells[name].cell_index(), pya.DTrans(rotation, x, y)))

    dac, ladder = boxes["cdac"], boxes["ref_ladder"]
    comparator, boot = boxes["comparator"], boxes["boot_switch"]
    axis = dac.center().x
    place("cdac", 0, 0)
    place("ref_ladder", axis - ladder.center().x, dac.bottom - GAP - ladder.top)
    place("comparator", axis - comparator.center().x, dac.top + GAP - comparator.bottom)

    # put each boot switch over its own half of the DAC, clear of the comparator
    offset = max(dac.width() / 4, comparator.width() / 2 + GAP + boot.width() / 2)
    y = dac.top + GAP - boot.bottom
    place("boot_switch", axis - offset - boot.center().x, y)
    place("boot_switch", axis + offset + boot.center().x, y, mirror=True)

    # turn the core on its side to fill a wide picture
    picture = layout.create_cell("sar_core_picture")
    picture.insert(pya.DCellInstArray(top.cell_index(), pya.DTrans(pya.DTrans.R270, 0, 0)))
    return layout


def save(view, picture):
    view.load_layer_props(STYLE)
    view.max_hier()
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        layers.next()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(picture, WIDTH, HEIGHT)
    print(f"wrote {picture} ({os.path.getsize(picture)} bytes)")


def main():
    print("drawing the charge amplifier core")
    view = pya.LayoutView()
    view.load_layout(gds_path("ca_core"), True)
    save(view, "doc/ca_core_layout.png")

    print(f"assembling the SAR core from {', '.join(SAR_CELLS)}")
    layout = sar_core()
    view = pya.LayoutView()
    index = view.show_layout(layout, True)
    view.cellview(index).cell = layout.cell("sar_core_picture")
    save(view, "doc/sar_core_layout.png")


try:
    main()
except (OSError, ValueError) as error:
    print(f"core_picture: {error}", file=sys.stderr)
    sys.exit(1)
