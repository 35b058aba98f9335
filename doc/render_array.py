# ---------------------------------------------------------------------------
# render_array.py  -  PNG of the lower rows of a drawn column
# ---------------------------------------------------------------------------
# Run with: klayout -zz -r doc/render_array.py -rd gds=build/gds/fencol_array.gds -rd png=doc/fencol_array.png
# The replica is drawn from the same rows and takes the same window.
import os

import pya

PROPS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# dummy row and rows 0 to 3, um
WINDOW = pya.DBox(-0.2, -3.9, 10.9, 14.9)
WIDTH, HEIGHT = 355, 600

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(PROPS)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_box(WINDOW)
view.save_image_with_options(png, WIDTH, HEIGHT, 0, 0, 0, WINDOW, False)
