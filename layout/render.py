# ============================================================================
# render.py  picture of the drawn core from its GDS
# ============================================================================
# doc/tf_core_layout.png is generated: it was made by `make layout-picture`
# from the GDS that `make layout` writes from the layout/tf_core.py committed
# with it.
import os
import subprocess

import pya

GDS    = os.environ.get("GDS", "build/layout/tf_core.gds")
IMAGE  = os.environ.get("IMAGE", "doc/tf_core_layout.png")
STYLE  = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
PIXELS = 640

view = pya.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(STYLE)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
box = view.cellview(0).layout().top_cell().dbbox().enlarged(2, 2)
height = int(PIXELS * box.height() / box.width())
view.zoom_box(box)
view.save_image(IMAGE, PIXELS, height)

run = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True).stdout.strip() or "unknown"
print(f"{IMAGE}: {PIXELS} by {height} pixels from {GDS}, tree {run}")
