# Writes doc/layout_core.png. Run from the project root after make layout: klayout -zz -r layout/snapshot.py
import os

import pya

GDS = os.path.join("build", "layout", "pulser_core.gds")
PNG = os.path.join("doc", "layout_core.png")
LAYERS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

if not os.path.exists(GDS):
    raise SystemExit(f"snapshot: {GDS} is missing; run make layout first")

view = pya.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(LAYERS)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(PNG, 1000, 420)
