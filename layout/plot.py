"""doc/layout.png: the drawn mux_pdrv from build/layout/device/mux_pdrv.gds, by KLayout in batch."""

import os
import sys

import pya

GDS = "build/layout/device/mux_pdrv.gds"
PNG = "doc/layout.png"
LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

if not os.path.isfile(GDS):
    sys.exit(f"layout: no {GDS}; run make layout first")
view = pya.LayoutView()
view.load_layout(GDS, True)
if os.path.isfile(LYP):
    view.load_layer_props(LYP)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(PNG, 900, 520)
print(f"wrote {PNG}")
