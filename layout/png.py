"""Pictures of the drawn blocks for doc/: build/layout/CELL.gds -> doc/layout_CELL.png.

Run with KLayout's Python after `make layout`, from the project's root:
    $PYTHON_EXE layout/png.py feedback csa
Layers are coloured by the kit's KLayout layer properties (sky130A.lyp).
"""
import os
import sys

import klayout.lay as lay

LYP = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
WIDTH = 1000   # pixels; the height follows the cell's aspect ratio


def picture(cell):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(f"build/layout/{cell}.gds", True)
    view.load_layer_props(LYP)
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = max(200, int(WIDTH * box.height() / box.width()))
    out = f"doc/layout_{cell}.png"
    view.save_image(out, WIDTH, height)
    print("wrote", out)


if __name__ == "__main__":
    for name in sys.argv[1:] or ["feedback", "csa"]:
        picture(name)
