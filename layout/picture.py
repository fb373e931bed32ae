import os
import sys

import pya

SOURCE = os.environ.get("CORE_GDS", "build/layout/hemcurve_core.gds")
PICTURE = os.environ.get("CORE_PNG", "doc/core_layout.png")
WIDTH, HEIGHT = 1200, 1000
TECH = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# marker and implant layers clutter the picture, so only these are shown
SHOWN = {(1, 0), (5, 0), (6, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (31, 0), (128, 0), (36, 0)}

if not os.path.exists(SOURCE):
    print(f"picture.py: {SOURCE} is missing; run make layout first", file=sys.stderr)
    sys.exit(1)

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(SOURCE, True)
view.load_layer_props(TECH)
cellview = view.cellview(index)
cellview.cell = cellview.layout().cell("hemcurve_core")
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    props.visible = (props.source_layer, props.source_datatype) in SHOWN
    view.set_layer_properties(layer, props)
    layer.next()
view.max_hier()
view.zoom_fit()
view.save_image(PICTURE, WIDTH, HEIGHT)
