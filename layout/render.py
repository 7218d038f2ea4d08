"""Render the drawn core to a PNG and print its area.

Usage: $PYTHON_EXE layout/render.py build/layout/bmx_core.gds doc/bmx_core_layout.png
Reads the GDS that `make layout` writes, draws it with the kit's layer colours (sg13g2.lyp)
and prints the top cell's bounding box as width, height and area in um.
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
lyp = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

layout = db.Layout()
layout.read(gds)
top = layout.top_cell()
box = top.dbbox()
print(f"cell = {top.name}")
print(f"width_um = {box.width():.2f}")
print(f"height_um = {box.height():.2f}")
print(f"area_um2 = {box.width() * box.height():.0f}")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.set_config("text-font", "1")
view.set_config("default-text-size", "1.2")
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
# Only the drawing layers that show the structure: implants, markers and fill layers are hidden.
keep = {(1, 0), (5, 0), (6, 0), (8, 0), (10, 0), (19, 0), (29, 0), (30, 0), (50, 0),
        (36, 0), (126, 0), (8, 25), (10, 25), (30, 25), (50, 25), (67, 25), (126, 25),
        (66, 0), (49, 0), (67, 0), (111, 0), (128, 0), (8, 2), (10, 2), (30, 2), (50, 2), (67, 2), (126, 2)}
it = view.begin_layers()
while not it.at_end():
    node = it.current()
    node.visible = (node.source_layer, node.source_datatype) in keep
    it.next()
view.zoom_fit()
view.save_image(png, 1200, int(1200 * box.height() / max(box.width(), 1e-9)) + 20)
print(f"png = {png} ({os.path.getsize(png)} bytes)")
