"""Render a GDS cell to PNG with the kit's layer colours."""

import os
import sys

import klayout.db as db
import klayout.lay as lay


def main():
    gds, cell, png = sys.argv[1:4]
    width = int(sys.argv[4]) if len(sys.argv) > 4 else 900
    print(f"render: {gds} ({cell}) -> {png}")

    # load the layout and the kit's colours
    view = lay.LayoutView()
    index = view.load_layout(gds, True)
    layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view.load_layer_props(layers)
    view.cellview(index).cell_name = cell
    view.max_hier()
    view.zoom_fit()

    # size the picture to the cell's shape
    box = view.cellview(index).cell.dbbox()
    height = max(200, int(width * box.height() / box.width()))
    view.save_image(png, width, height)
    print(f"render: {box.width():.1f} um x {box.height():.1f} um")


if __name__ == "__main__":
    main()
