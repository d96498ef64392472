"""Draws a picture of a built leaf for the documents.

make layout && $PYTHON_EXE layout/render.py build/layout/lipcom_core.gds doc/lipcom_core_layout.png
"""

import os
import sys

import klayout.lay as lay

source, target = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.load_layout(source, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")

# A picture in the layout's own proportions, 600 pixels tall or 1200 wide
box = view.cellview(0).layout().top_cell().dbbox().enlarged(1.0, 1.0)
height = min(600, int(1200 * box.height() / box.width()))
width = int(height * box.width() / box.height())
view.resize(width, height)
view.zoom_box(box)
view.save_image(target, width, height)
