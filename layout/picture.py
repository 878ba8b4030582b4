"""Write a PNG of a GDS layout with the kit's layer colours.

Usage: python3 layout/picture.py LAYOUT.gds OUT.png [WIDTH]
"""

import os
import sys

import klayout.lay as lay


def main():
    gds, png = sys.argv[1], sys.argv[2]
    width = int(sys.argv[3]) if len(sys.argv) > 3 else 1600

    view = lay.LayoutView()
    view.load_layout(gds, True)
    layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                          "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.exists(layers):
        view.load_layer_props(layers)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()

    box = view.cellview(0).layout().top_cell().dbbox()
    height = max(1, round(width * box.height() / box.width()))
    view.zoom_box(box)
    view.save_image(png, width, height)


if __name__ == "__main__":
    main()
