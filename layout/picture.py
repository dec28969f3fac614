"""Layout pictures."""

# Each picture is generated from a drawn cell's GDS. Rerun `make pictures` after the layout
# changes instead of editing a picture.

import os
import sys

import klayout.lay as lay

WIDTH_PX = 1000
HEIGHT_PX = 2000
MARGIN = 1.04

# Implant, marker and text layers that only clutter a picture at this scale
HIDDEN = {(7, 0), (14, 0), (28, 0), (52, 0), (111, 0), (128, 0), (189, 4), (235, 4)}


def render(gds, png):
    layer_props = os.path.join(
        os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

    # Load the cell with the kit's layer colours
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(layer_props)
    view.max_hier()

    # Hide the layers that carry no wiring or devices
    for node in view.each_layer():
        if (node.source_layer, node.source_datatype) in HIDDEN or node.source_datatype > 0:
            node.visible = False

    # Size the picture to the cell's aspect, so that a tall cell stays within HEIGHT_PX
    box = view.active_cellview().cell.dbbox()
    width = min(WIDTH_PX, round(HEIGHT_PX * box.width() / box.height()))
    height = round(width * box.height() / box.width())
    view.zoom_box(box.enlarged(box.width() * (MARGIN - 1), box.height() * (MARGIN - 1)))
    view.save_image(png, width, height)
    print(f"picture: {gds} -> {png}, {width} x {height} px, "
          f"{os.path.getsize(png) // 1024} kB")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: picture.py CELL.gds CELL.png")
    render(sys.argv[1], sys.argv[2])
