"""Layout picture from a GDS."""

import os
import sys

import klayout.lay as lay


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: layout_png.py CELL.gds OUT.png")
    gds, png = sys.argv[1], sys.argv[2]

    # Load with the kit's layer colours
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                       "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()

    # Size the picture to the cell's aspect
    box = view.active_cellview().cell.dbbox()
    longest = 800
    if box.width() >= box.height():
        width, height = longest, max(200, int(longest * box.height() / box.width()))
    else:
        width, height = max(200, int(longest * box.width() / box.height())), longest
    view.save_image(png, width, height)
    print(f"wrote {png} ({os.path.getsize(png) // 1024} kB)")


if __name__ == "__main__":
    main()
