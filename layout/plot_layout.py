"""Draw a layout as a PNG with the kit's layer colours."""

import os
import sys

import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(
    os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
WIDTH, HEIGHT = 1600, 440


def plot(gds, png, width=WIDTH, height=HEIGHT):
    if not os.path.isfile(gds):
        raise SystemExit(f"{gds}: no such file")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    if not os.path.isfile(LAYER_PROPERTIES):
        raise SystemExit(f"{LAYER_PROPERTIES}: no such file")
    view.load_layer_props(LAYER_PROPERTIES)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) not in (3, 5):
        raise SystemExit("usage: plot_layout.py GDS PNG [WIDTH HEIGHT]")
    plot(sys.argv[1], sys.argv[2], *(int(size) for size in sys.argv[3:]))
