# Picture of the drawn core
#
# This script wrote doc/ca_core_layout.png from build/layout/ca_core.gds, with
# `klayout -zz -r layout/ca_core_picture.py` after `make layout`.

import os
import pya

GDS = "build/layout/ca_core.gds"
PICTURE = "doc/ca_core_layout.png"
STYLE = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# show the layers that carry the devices and their wiring
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (36, 0), (126, 0), (134, 0), (31, 0)}

view = pya.LayoutView()
view.load_layout(GDS, True)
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
view.save_image(PICTURE, 1200, 560)
print(f"wrote {PICTURE} ({os.path.getsize(PICTURE)} bytes)")
