# ---------------------------------------------------------------------------
# picture.py  PNG of a drawn cell
# ---------------------------------------------------------------------------

import os

import pya

GDS = os.environ["PICTURE_GDS"]
PNG = os.environ["PICTURE_PNG"]
SIZE = int(os.environ.get("PICTURE_SIZE", "700"))
WINDOW = os.environ.get("PICTURE_WINDOW", "")

view = pya.LayoutView()
view.load_layout(GDS, 0)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")

# hide implants, markers and text layers so the wiring reads
for layer in view.each_layer():
    if layer.source_layer in (14, 44, 51, 52, 63, 111, 28, 40, 26) or layer.source_datatype not in (0, 2):
        layer.visible = False

box = view.active_cellview().cell.dbbox()
if WINDOW:
    x1, y1, x2, y2 = (float(v) for v in WINDOW.split(","))
    box = pya.DBox(x1, y1, x2, y2)
view.zoom_box(box.enlarged(2.0, 2.0))
height = int(SIZE * box.height() / max(box.width(), 1e-3))
view.save_image(PNG, SIZE, max(200, min(height, 2 * SIZE)))
