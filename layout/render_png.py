# Generates doc/luzsh_core_layout.png from build/gds/luzsh_core.gds.

import os
import sys

import klayout.lay as lay

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LAYER_PROPERTIES = f"{PDK_ROOT}/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# drawn layers worth seeing; the kit's markers and text layers only clutter the picture
SHOWN = {(1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (50, 0), (14, 0), (31, 0), (128, 0)}

gds = sys.argv[1] if len(sys.argv) > 1 else "build/gds/luzsh_core.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/luzsh_core_layout.png"

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(LAYER_PROPERTIES)
layer = view.begin_layers()
while not layer.at_end():
    node = layer.current()
    node.visible = (node.source_layer, node.source_datatype) in SHOWN
    if (node.source_layer, node.source_datatype) == (10, 0):
        # the kit's Metal2 is a faint hatch; the buses are the point of the picture
        node.fill_color = node.frame_color = 0x2060e0
        node.dither_pattern = 5
    layer.next()
view.max_hier()
view.zoom_fit()
view.save_image(png, 800, 920)
print(f"{png}: {os.path.getsize(png)} bytes")
