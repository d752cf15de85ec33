# ==========================================================================
# cp_layout.py : picture of the drawn pump
# ==========================================================================

import os
import sys

import klayout.lay as lay

if len(sys.argv) != 3 or not sys.argv[1].endswith(".gds") or not sys.argv[2].endswith(".png"):
    sys.exit("usage: cp_layout.py LAYOUT.gds OUTPUT.png")

view = lay.LayoutView()
view.load_layout(sys.argv[1], True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.save_image(sys.argv[2], 900, 860)
