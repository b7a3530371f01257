# ==============================================================================
# picture.py  renders the drawn core to a PNG for the datasheet
# ==============================================================================

import os
import sys

import klayout.lay as lay

ROOT   = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS    = os.path.join(ROOT, "build", "layout", "lna_core.gds")
PNG    = os.path.join(ROOT, "doc", "lna_core.png")
COLORS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout",
                      "tech", "sg13g2.lyp")

# layers left out of the picture: texts, pins and the PCells' marker layers
HIDDEN = {(63, 0), (51, 0), (52, 0), (40, 0), (111, 0), (128, 0)}
HIDDEN_PURPOSES = {2, 25}

if not os.path.exists(GDS):
    sys.exit(f"picture: {GDS} is missing, run make layout")

view = lay.LayoutView()
view.load_layout(GDS)
view.load_layer_props(COLORS)
view.max_hier()
layers = view.begin_layers()
while not layers.at_end():
    node = layers.current()
    key = (node.source_layer, node.source_datatype)
    if key in HIDDEN or node.source_datatype in HIDDEN_PURPOSES:
        node.visible = False
        view.set_layer_properties(layers, node)
    layers.next()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.save_image(PNG, 1400, 320)
print(f"picture: wrote {PNG}")
