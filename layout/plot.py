# ==============================================================================
# plot.py : PNG of the drawn comparator
# ==============================================================================

import os

import pya

GDS = os.environ.get("COMPARATOR_GDS", "build/gds/comparator.gds")
PNG = os.environ.get("COMPARATOR_PNG", "doc/comparator_layout.png")
TECH = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")
WIDTH, HEIGHT = 700, 1200

view = pya.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(TECH)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image(PNG, WIDTH, HEIGHT)
print("wrote %s" % PNG)
