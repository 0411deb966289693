"""Generates doc/CELL_layout.png from build/layout/CELL.gds for each cell named.

Run with $PYTHON_EXE, which has the klayout module:
    $PYTHON_EXE scripts/layout_png.py mixer tia
"""
import os
import re
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 1600
CAPTION_LAYER = 1000


def caption(view, cell):
    """Writes each device cell's name over its instances, on a layer that exists only in the view."""
    layout = view.active_cellview().layout()
    top = view.active_cellview().cell
    layer = layout.layer(CAPTION_LAYER, 0)
    size = max(1.0, top.dbbox().width() / 120.0) / layout.dbu
    prefix = cell + "_"
    for instance in top.each_inst():
        name = instance.cell.name
        if not name.startswith(prefix):
            continue
        # the instance's own name where the script gave one, else its device cell's
        given = layout.properties(instance.prop_id) if instance.prop_id else []
        given = [value for key, value in given if key == 61]
        if given and not re.match(re.escape(name) + r"_\d+$", given[0]):
            name = given[0]
        else:
            name = name[len(prefix):]
        centre = instance.bbox().center()
        text = db.Text(name, db.Trans(centre.x, centre.y))
        text.size = int(size)
        text.halign = db.Text.HAlignCenter
        text.valign = db.Text.VAlignCenter
        top.shapes(layer).insert(text)
    node = lay.LayerPropertiesNode()
    node.source = "%d/0" % CAPTION_LAYER
    node.frame_color = 0x000000
    node.fill_color = 0x000000
    node.width = 1
    view.insert_layer(view.end_layers(), node)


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
    caption(view, cell)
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
