# ==============================================================================
# plot.py : generates a leaf's layout picture from its GDS
# ==============================================================================

import os

import pya

# klayout -zz -rd cell=nelba_bias -rd png=doc/layout_bias.png -r layout/plot.py
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELL = globals().get("cell", "nelba_gm")
GDS = os.path.join(ROOT, f"build/layout/{CELL}.gds")
PNG = os.path.join(ROOT, globals().get("png", "doc/layout.png"))

# Drawn layers, back to front: (layer, datatype, colour)
STYLE = [
    (31, 0, 0x80c080), (1, 0, 0x30a030), (44, 0, 0xc0c0c0), (5, 0, 0xd03030),
    (8, 0, 0x3060e0), (10, 0, 0xc060c0), (30, 0, 0xe0a020), (50, 0, 0x20b0b0),
    (67, 0, 0x806040), (36, 0, 0xb0b0ff), (126, 0, 0x404040),
]

view = pya.LayoutView()
view.load_layout(GDS, True)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.clear_layers()
for layer, datatype, colour in STYLE:
    node = pya.LayerPropertiesNode()
    node.source = f"{layer}/{datatype}@1"
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = 1
    node.transparent = True
    view.insert_layer(view.end_layers(), node)
view.max_hier()
view.zoom_fit()
view.save_image(PNG, 1200, 760)
