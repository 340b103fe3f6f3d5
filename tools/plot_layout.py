# Draws a PNG of a drawn cell for the datasheet, run by KLayout:
#   klayout -zz -rd cell=bridge -r tools/plot_layout.py
# It reads build/layout/CELL.gds and writes doc/plots/CELL_layout.png.

import os

import pya

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
layers = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

view = pya.LayoutView()
view.load_layout(os.path.join(root, "build", "layout", f"{cell}.gds"), 0)
view.load_layer_props(layers)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()

# Wide cells keep the short side near 400 pixels, so the PNG stays small.
box = view.box()
width = 900
height = max(200, int(width * box.height() / box.width()))
view.save_image(os.path.join(root, "doc", "plots", f"{cell}_layout.png"), width, height)
