# Saves a PNG of build/layout/BLOCK.gds as doc/BLOCK_layout.png (klayout -zz -rd block=BLOCK -r layout/plot.py).
import os

import pya

WIDTH = 700
HEIGHT = 1200

# devices, first metals, the tracks and the MIM holds with their top metal
SHOWN = {(1, 0), (5, 0), (6, 0), (8, 0), (10, 0), (14, 0), (19, 0), (29, 0), (30, 0), (31, 0),
         (49, 0), (50, 0), (36, 0), (126, 0)}


class PlotError(Exception):
    pass


if "block" not in globals() or not block:
    raise PlotError("no block given, run klayout -zz -rd block=NAME -r layout/plot.py")
GDS = f"build/layout/{block}.gds"
IMAGE = f"doc/{block}_layout.png"
if not os.path.exists(GDS):
    raise PlotError(f"{GDS} is missing, run make layout first")

view = pya.LayoutView()
view.load_layout(GDS, False)
properties = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")
view.load_layer_props(properties)
for layer in view.each_layer():
    source = layer.source_layer, layer.source_datatype
    layer.visible = source in SHOWN
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()

box = view.cellview(0).layout().top_cell().dbbox()
width, height = WIDTH, int(WIDTH * box.height() / box.width())
if height > HEIGHT:
    width, height = int(HEIGHT * box.width() / box.height()), HEIGHT
view.save_image(IMAGE, width, height)
print(f"{IMAGE}: {width} x {height} pixels, {os.path.getsize(IMAGE) // 1024} kB")
