# CSA core layout picture

import os
import sys

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "gds", "csa_core.gds")
PNG = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "doc", "csa_core_layout.png")
LYP = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

# draw every layer of the flattened view with the kit's colours
view = lay.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(LYP)
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.save_image(PNG, 1100, 880)
print(f"csa_core picture: {os.path.relpath(PNG, ROOT)} written from {os.path.relpath(GDS, ROOT)}")
