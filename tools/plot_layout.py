# ----------------------------------------------------------------------------
# plot_layout.py    small PNG of a drawn cell from its GDS
# ----------------------------------------------------------------------------

import os
import sys

import klayout.db as db
import klayout.lay as lay

LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout",
                      "tech", "sky130A.lyp")
LONGEST = 640
MARGIN  = 0.04


def main(gds, png):
    if not os.path.isfile(gds):
        sys.exit(f"plot_layout: no layout {gds}")
    if not os.path.isfile(LAYERS):
        sys.exit(f"plot_layout: no layer properties {LAYERS}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds)
    view.load_layer_props(LAYERS)
    view.max_hier()

    # image in the cell's own proportions
    layout = view.cellview(0).layout()
    box = layout.top_cell().dbbox()
    box = box.enlarged(MARGIN * max(box.width(), box.height()))
    scale = LONGEST / max(box.width(), box.height())
    view.zoom_box(db.DBox(box))
    view.save_image(png, max(round(box.width() * scale), 64), max(round(box.height() * scale), 64))
    if not os.path.isfile(png) or os.path.getsize(png) == 0:
        sys.exit(f"plot_layout: {png} was not written")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py CELL.gds CELL.png")
    main(sys.argv[1], sys.argv[2])
