"""Render build/layout/preamp.gds to doc/preamp_layout.png with the kit's layer colours."""

import os
import sys

import klayout.lay as lay

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
gds = os.path.join(root, "build", "layout", "preamp.gds")
png = os.path.join(root, "doc", "preamp_layout.png")
colours = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

if not os.path.exists(gds):
    sys.exit(f"{gds} is missing; run make layout first")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds)
view.load_layer_props(colours)
view.max_hier()
view.zoom_fit()

# the cell is long and flat, so the image keeps its aspect ratio
box = view.active_cellview().cell.dbbox()
width = 1800
height = max(200, int(width * box.height() / box.width()) + 40)
view.save_image(png, width, height)
print(f"{png}: {width} x {height} px, cell {box.width():.1f} x {box.height():.1f} um")
