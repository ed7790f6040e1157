#!/usr/bin/env python3
# ============================================================================
#  plot_layout.py    picture of the drawn array for the datasheet
# ============================================================================
"""Renders the array GDS with the kit's layer colours.

Usage: python3 doc/plot_layout.py build/layout/array.gds doc/array_layout.png
"""

import os
import sys

import klayout.lay as lay

WIDTH = 1200
HEIGHT = 420


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    gds, png = argv[1], argv[2]
    if not os.path.isfile(gds):
        print(f"plot_layout.py: no GDS at {gds}", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.load_layout(gds, True)
    lyp = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    if os.path.isfile(lyp):
        view.load_layer_props(lyp)
    view.max_hier()
    view.zoom_fit()

    # labels and pin shapes clutter a picture of 324 cells
    for layer in view.each_layer():
        name = layer.name or ""
        if name.endswith(".pin") or name.endswith(".text") or name.endswith(".label"):
            layer.visible = False
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "false")
    view.set_config("grid-visible", "false")
    view.save_image(png, WIDTH, HEIGHT)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
