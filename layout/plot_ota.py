# ============================================================================
# plot_ota.py  Generates doc/ota_layout.png from build/gds/ota.gds
# ============================================================================

import os
import sys

import klayout.lay as lay

LAYOUT = sys.argv[1] if len(sys.argv) > 1 else "build/gds/ota.gds"
IMAGE = sys.argv[2] if len(sys.argv) > 2 else "doc/ota_layout.png"
PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# layers shown, to keep the picture readable
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (31, 0), (36, 0), (67, 0), (126, 0), (14, 0)}

view = lay.LayoutView()
view.load_layout(LAYOUT, True)
view.load_layer_props(PROPERTIES)
for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
view.max_hier()
view.zoom_fit()
view.save_image(IMAGE, 600, 1500)
