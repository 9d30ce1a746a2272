"""A picture of the drawn injector for doc/: build/layout/injector.gds -> doc/injector_layout.png.

Run with KLayout's Python from the project's root after `make layout`:
    $PYTHON_EXE layout/injector_png.py
The layers take the kit's KLayout colours (sky130A.lyp); every level of the hierarchy is shown.
"""
import os

import klayout.lay as lay

GDS = "build/layout/injector.gds"
PNG = "doc/injector_layout.png"
LYP = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
WIDTH = 1200   # pixels; the height follows the cell's shape

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(GDS, True)
view.load_layer_props(LYP)
view.max_hier()
view.zoom_fit()
box = view.active_cellview().cell.dbbox()
view.save_image(PNG, WIDTH, max(200, int(WIDTH * box.height() / box.width())))
print("wrote", PNG)
