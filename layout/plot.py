"""Draw the built core's GDS to a PNG with the kit's layer colours."""

import os
import sys

import klayout.lay as lay

LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
WIDTH = 900


def main(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LAYERS)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    box = view.active_cellview().layout().top_cell().dbbox()
    height = max(1, round(WIDTH * box.height() / box.width()))
    view.save_image(png, WIDTH, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot.py GDS PNG")
    main(sys.argv[1], sys.argv[2])
