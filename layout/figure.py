# ------------------------------------------------------------------------------
# figure.py  picture of the drawn gain core
# ------------------------------------------------------------------------------
# Run by gain_core.py --figure PNG, or as
# klayout -zz -r layout/figure.py -rd gds=GDS -rd png=PNG

import os

import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
properties = os.path.join(os.environ.get("KLAYOUT_PATH", ""), "tech", "sg13g2.lyp")
if os.path.exists(properties):
    view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()
view.save_image(png, 500, 800)
