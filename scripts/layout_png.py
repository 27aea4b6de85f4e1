# ---------------------------------------------------------------------------
# layout_png.py        Picture of a GDS in the kit's colours
# ---------------------------------------------------------------------------

import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 1200
LAYERS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, 0)
view.load_layer_props(LAYERS)
view.max_hier()

# Fill, markers and text layers only clutter a picture of this size
for node in view.each_layer():
    if node.source_layer < 0 or node.source_datatype not in (0,):
        node.visible = False
box = view.cellview(0).layout().top_cell().dbbox().enlarged(2.0, 2.0)
height = int(WIDTH * box.height() / box.width())
view.zoom_box(box)
view.save_image(png, WIDTH, height)
print(f"{png}: {WIDTH} x {height}")
