"""A drawn block's GDS as PNG pictures, and its bounding box."""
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

# The top cell's labels (the ports and the probed nets) on a layer of their own, so that only they are
# written on the picture; the generators' terminal labels inside the devices stay hidden.
names = layout.layer(255, 0)
for li in layout.layer_indexes():
    if li != names:
        for shape in top.shapes(li).each(db.Shapes.STexts):
            top.shapes(names).insert(shape.text)
layout.write(png + ".tmp.gds")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("text-font", "0")
view.set_config("default-text-size", "2.5")
view.load_layout(png + ".tmp.gds", True)
view.load_layer_props(lyp)
props = lay.LayerPropertiesNode()
props.source = "255/0"
props.frame_color = props.fill_color = 0x000000
props.dither_pattern = 1
view.insert_layer(view.end_layers(), props)
view.max_hier()
# Only the drawing layers that show the structure: implants, markers and fill layers are hidden.
keep = {(1, 0), (5, 0), (6, 0), (8, 0), (10, 0), (19, 0), (29, 0), (30, 0), (50, 0),
        (36, 0), (126, 0),
        (66, 0), (49, 0), (67, 0), (111, 0), (128, 0), (255, 0)}
it = view.begin_layers()
while not it.at_end():
    node = it.current()
    node.visible = (node.source_layer, node.source_datatype) in keep
    it.next()
view.zoom_fit()
view.save_image(png, 1600, int(1600 * box.height() / max(box.width(), 1e-9)) + 20)
print(f"png = {png} ({os.path.getsize(png)} bytes)")
# A second picture, zoomed on the transistors and the loads (every MOS and rppd instance).
devices = db.DBox()
for inst in top.each_inst():
    if inst.cell.name.startswith(("sg13_lv_nmos", "rppd")):
        devices += inst.dbbox()
devices = devices.enlarged(2.0, 2.0)
detail = png.replace(".png", "_devices.png")
view.zoom_box(devices)
view.save_image(detail, 1400, int(1400 * devices.height() / devices.width()))
print(f"png = {detail} ({os.path.getsize(detail)} bytes)")
os.remove(png + ".tmp.gds")
