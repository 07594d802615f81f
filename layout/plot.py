"""plot: doc/am_array_layout.png from build/gds/am_array.gds (klayout -zz -r layout/plot.py)"""

# The picture is generated; run `make plot` after `make layout` to renew it.

import os

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "gds", "am_array.gds")
PNG = os.path.join(ROOT, "doc", "am_array_layout.png")
LYP = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
# drawn layers shown: Activ, GatPoly, NWell, Metal1 to Metal5 (the plate and straps)
SHOWN = {(1, 0), (5, 0), (31, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0)}

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(GDS, True)
view.load_layer_props(LYP)
view.max_hier()
for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
view.zoom_fit()
view.save_image(PNG, 1400, 620)
print(f"plot.py: wrote {PNG}, {os.path.getsize(PNG)} bytes")
