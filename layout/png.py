"""Picture of the drawn core from its GDS, with the kit's KLayout layer colours.

Run under $PYTHON_EXE, which has the klayout module: png.py core.gds core_layout.png
"""

import os
import sys

import pya

WIDTH = 1200


def main(gds, png):
    kit = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    view = pya.LayoutView()
    view.load_layout(gds, 0)
    view.load_layer_props(kit)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    layout = view.cellview(0).layout()
    box = layout.top_cell().dbbox().enlarged(5.0, 5.0)
    height = int(WIDTH * box.height() / box.width())
    view.zoom_box(box)
    view.save_image(png, WIDTH, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: png.py CORE.gds OUT.png")
    main(sys.argv[1], sys.argv[2])
