"""Generates doc/retime_layout.png from the drawn retime cell.

usage: $PYTHON_EXE layout/plot_layout.py build/layout/retime_cell.gds doc/retime_layout.png
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

SHOWN = {"64/20", "65/20", "65/44", "66/20", "68/20", "69/20", "70/20", "71/20", "89/44"}

view = lay.LayoutView()
view.load_layout(sys.argv[1], True)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.set_config("background-color", "#ffffff")
layer = view.begin_layers()
while not layer.at_end():
    node = layer.current()
    node.visible = node.has_children() or node.source.split("@")[0] in SHOWN
    layer.next()
view.max_hier()
view.zoom_fit()
view.save_image_with_options(sys.argv[2], 1000, 300, 0, 1, 0, db.DBox(), False)
