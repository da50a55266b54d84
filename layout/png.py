"""Layout picture"""

import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
caption = sys.argv[3] if len(sys.argv) > 3 else ""
layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# Render the top cell with the kit's layer colours
print(f"png: drawing {gds}")
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds)
view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()
width = int(sys.argv[4]) if len(sys.argv) > 4 else 800
box = view.box()
height = int(width * box.height() / box.width())
view.save_image_with_options(png, width, height, 0, 0, 0, view.box(), False)
print(f"png: wrote {png}, {width} x {height} pixels")
