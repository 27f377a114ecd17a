# ==============================================================================
# plot.py   Picture of the drawn oscillator core
# ==============================================================================

import os
import sys

import klayout.lay as lay

GDS, PNG = sys.argv[1], sys.argv[2]
PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(GDS)
view.load_layer_props(PROPERTIES)
view.max_hier()
view.zoom_fit()
view.save_image(PNG, 1600, 800)
