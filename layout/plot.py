"""doc/layout.png and doc/ffe_drv_layout.png: the drawn mux_pdrv and ffe_drv from make layout, by KLayout in batch."""

import os
import sys

import pya

PLOTS = [
    ("build/layout/device/mux_pdrv.gds", "doc/layout.png", 900, 520),
    ("build/layout/ffe/ffe_drv.gds", "doc/ffe_drv_layout.png", 900, 300),
]
LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

for gds, png, width, height in PLOTS:
    if not os.path.isfile(gds):
        sys.exit(f"layout: no {gds}; run make layout first")
    view = pya.LayoutView()
    view.load_layout(gds, True)
    if os.path.isfile(LYP):
        view.load_layer_props(LYP)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(png, width, height)
    print(f"wrote {png}")
