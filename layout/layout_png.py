# ============================================================================
# layout_png.py    picture of the drawn bridge core
# ============================================================================

import os
import sys

import klayout.lay as lay

WIDTH = 1400
HEIGHT = 1000


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds)
    colours = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if os.path.exists(colours):
        view.load_layer_props(colours)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, WIDTH, HEIGHT)
    print(f"{png}: {os.path.getsize(png) // 1024} KB")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
