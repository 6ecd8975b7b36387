# =============================================================================
#  draw_picture.py              PNG of the nulling amplifier layout
# =============================================================================
"""Generates doc/nulling_amp_layout.png from the GDS that `make layout` builds.

Run with a Python that has KLayout's module:
    python layout/draw_picture.py build/layout/nulling_amp.gds doc/nulling_amp_layout.png
"""

import os
import sys

import klayout.lay as lay

WIDTH = 1200
HEIGHT = 640


def main(gds, png):
    layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                          "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(layers)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(png, WIDTH, HEIGHT)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
