"""Writes doc/tile.png, a picture of the drawn 16 x 16 tile, from build/layout/tile.gds."""

import os
import sys

import klayout.lay as lay

WIDTH, HEIGHT = 1100, 500


def main(gds="build/layout/tile.gds", png="doc/tile.png"):
    if not os.path.exists(gds):
        sys.exit(f"{gds} is missing; run make tile first")
    view = lay.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(png, WIDTH, HEIGHT)


if __name__ == "__main__":
    main(*sys.argv[1:])
