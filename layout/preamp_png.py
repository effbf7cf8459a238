"""Render build/layout/preamp.gds to doc/ with the kit's layer colours: the whole cell,
and its right half, where the signal path meets the sink's own finger, at a readable scale."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
gds = os.path.join(root, "build", "layout", "preamp.gds")
colours = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

if not os.path.exists(gds):
    sys.exit(f"{gds} is missing; run make layout first")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds)
view.load_layer_props(colours)
view.max_hier()
box = view.active_cellview().cell.dbbox()


def save(name, area, width):
    height = max(200, round(width * area.height() / area.width()))
    view.zoom_box(area)
    view.save_image(os.path.join(root, "doc", name), width, height)
    print(f"doc/{name}: {width} x {height} px, {area.width():.1f} x {area.height():.1f} um")


save("preamp_layout.png", box.enlarged(2, 2), 1800)

detail = db.DBox(box.right - 90, box.bottom - 2, box.right + 2, box.top + 2)
save("preamp_layout_detail.png", detail, 1800)
