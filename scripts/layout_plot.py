# ----------------------------------------------------------------------------
# layout_plot.py : PNG of a drawn cell from its GDS
# ----------------------------------------------------------------------------
# Usage: $PYTHON_EXE layout_plot.py CELL.gds PLOT.png

import os
import sys

import klayout.lay as lay

WIDTH = 420


def main(arguments):
    if len(arguments) != 2:
        sys.exit("usage: layout_plot.py CELL.gds PLOT.png")
    gds, png = arguments
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    colours = os.path.join(pdk, "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    for path in (gds, colours):
        if not os.path.isfile(path):
            sys.exit(f"layout_plot: {path} is missing")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(colours)
    view.max_hier()
    view.zoom_fit()

    # height follows the cell's own aspect ratio
    box = view.active_cellview().cell.dbbox()
    height = max(1, round(WIDTH * box.height() / box.width()))
    view.save_image(png, WIDTH, height)
    print(f"layout_plot: wrote {png} ({WIDTH} x {height})")


if __name__ == "__main__":
    main(sys.argv[1:])
