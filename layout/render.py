# ============================================================================
# render.py  pictures of the drawn core from its GDS
# ============================================================================
# doc/tf_core_layout.png and doc/tf_core_pairs.png are generated: they were
# made by `make layout-picture` from the GDS that `make layout` writes from
# the layout/tf_core.py committed with them.
import os
import subprocess

import pya

GDS    = os.environ.get("GDS", "build/layout/tf_core.gds")
IMAGE  = os.environ.get("IMAGE", "doc/tf_core_layout.png")
PAIRS  = os.environ.get("PAIRS", "doc/tf_core_pairs.png")
STYLE  = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
PIXELS = 640

# input pairs of both slices with the preamplifier outputs coming down to them (um)
PAIR_BOX = pya.DBox(-8.0, -19.0, 8.0, 2.0)

view = pya.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(STYLE)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
run = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True).stdout.strip() or "unknown"

whole = view.cellview(0).layout().top_cell().dbbox().enlarged(2, 2)
for image, box, pixels in ((IMAGE, whole, PIXELS), (PAIRS, PAIR_BOX, PIXELS // 2)):
    height = int(pixels * box.height() / box.width())
    view.zoom_box(box)
    view.save_image(image, pixels, height)
    print(f"{image}: {pixels} by {height} pixels from {GDS}, tree {run}")
