# ==========================================================================
# plot_layout.py: PNG view of a drawn cell from its GDS
# ==========================================================================
#
# klayout -zz -r layout/plot_layout.py -rd gds=GDS -rd png=PNG -rd lyp=LYP
#             [-rd width=PIXELS]

import os
import sys

import klayout.db as db
import klayout.lay as lay


def main(gds, png, lyp, width):
    if not os.path.isfile(gds):
        sys.exit(f"plot_layout: no layout at {gds}")
    if not os.path.isfile(lyp):
        sys.exit(f"plot_layout: no layer properties at {lyp}")

    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(lyp)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()

    cell = view.active_cellview().cell
    if cell is None:
        sys.exit(f"plot_layout: {gds} holds no top cell")
    box = cell.dbbox()
    height = max(1, round(width * box.height() / box.width()))
    view.zoom_box(box)
    view.save_image(png, width, height)
    print(f"plot_layout: {cell.name} {box.width():.2f} x {box.height():.2f} um to {png}")


main(gds, png, lyp, int(globals().get("width", "900")))
