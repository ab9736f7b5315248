#!/usr/bin/env python3
"""Picture of the gyrator core layout

usage: layout_png.py GDS PNG   (run with $PYTHON_EXE, which has the klayout module)
"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: layout_png.py GDS PNG")
    gds, png = argv[1:]
    if not os.path.isfile(gds):
        sys.exit(f"layout_png: no {gds}")

    # draw every level with the kit's colours
    view = lay.LayoutView()
    view.load_layout(gds, 0)
    if os.path.isfile(LAYER_PROPERTIES):
        view.load_layer_props(LAYER_PROPERTIES)
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 900, 620)
    print(f"layout_png: wrote {png} ({os.path.getsize(png)} bytes)")


if __name__ == "__main__":
    main(sys.argv)
