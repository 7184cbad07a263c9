# ==========================================================================
# rx_core_png.py    generates the layout picture of rx_core
# ==========================================================================

# Run as: klayout -zz -rd gds=GDS -rd png=PNG -r layout/rx_core_png.py

import os
import sys

import pya

PIXELS = 1000

gds = globals().get("gds")
png = globals().get("png")
if not gds or not png:
    sys.exit("rx_core_png.py: give -rd gds=FILE -rd png=FILE")
if not os.path.isfile(gds):
    sys.exit(f"rx_core_png.py: {gds} is missing")

# Kit colours where the kit has them
layer_file = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                          os.environ.get("PDK", "sky130A"),
                          "libs.tech", "klayout", "tech", "sky130A.lyp")

view = pya.LayoutView()
view.load_layout(gds, True)
if os.path.isfile(layer_file):
    view.load_layer_props(layer_file)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()
view.zoom_fit()

box = view.active_cellview().cell.bbox()
height = int(PIXELS * box.height() / max(box.width(), 1))
view.save_image(png, PIXELS, max(height, 1))
if not os.path.isfile(png) or os.path.getsize(png) == 0:
    sys.exit(f"rx_core_png.py: {png} was not written")
