"""Generates doc/CELL_layout.png from build/layout/CELL.gds for each cell named.

Run with $PYTHON_EXE, which has the klayout module:
    $PYTHON_EXE scripts/layout_png.py mixer tia
"""
import os
import sys

import klayout.lay as lay

WIDTH = 560


def render(cell, root):
    gds = os.path.join(root, "build", "layout", cell + ".gds")
    png = os.path.join(root, "doc", cell + "_layout.png")
    if not os.path.isfile(gds):
        sys.exit("no layout " + gds)

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    properties = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()

    box = view.active_cellview().cell.dbbox()
    height = max(200, int(WIDTH * box.height() / box.width()))
    view.save_image(png, WIDTH, height)
    print("wrote", png)


def main():
    if len(sys.argv) < 2:
        sys.exit("usage: layout_png.py CELL [CELL ...]")
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    for cell in sys.argv[1:]:
        render(cell, root)


if __name__ == "__main__":
    main()
