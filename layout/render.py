"""Draws doc/lipcom_core_layout.png from the built core.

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
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")

# Keep the layout's aspect ratio in a picture about 900 pixels tall
box = view.box()
height = 900
width = max(200, int(height * box.width() / box.height()))
view.save_image(target, width, height)
