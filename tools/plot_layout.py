# Layout picture of a drawn block

# Run with KLayout, for example
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r tools/plot_layout.py -rd cell=divider
# It reads build/layout/CELL.gds and writes doc/layout/CELL.png in the kit's colours.

import os
import sys

import pya

WIDTH = 640


def fail(message):
    print(f"plot_layout: error: {message}", file=sys.stderr)
    sys.exit(1)


def main():
    cell = globals().get("cell")
    if not cell:
        fail("no cell given (-rd cell=NAME)")
    width = int(globals().get("width", WIDTH))
    gds = f"build/layout/{cell}.gds"
    png = f"doc/layout/{cell}.png"
    if not os.path.isfile(gds):
        fail(f"{gds} is missing")
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        fail("PDK_ROOT is not set")
    properties = os.path.join(pdk, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    if not os.path.isfile(properties):
        fail(f"{properties} is missing")

    # load the block with the kit's technology and layer colours
    view = pya.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, "sg13g2", False)
    view.load_layer_props(properties)
    layout = view.cellview(index).layout()
    top = layout.top_cells()
    if len(top) != 1:
        fail(f"{gds} has {len(top)} top cells")
    view.select_cell(top[0].cell_index(), index)
    view.max_hier()
    view.zoom_fit()

    # keep the picture's aspect ratio of the block
    box = top[0].dbbox()
    height = max(1, round(width * box.height() / box.width()))
    os.makedirs(os.path.dirname(png), exist_ok=True)
    view.save_image(png, width, height)
    print(f"plot_layout: {gds} ({box.width():.2f} x {box.height():.2f} um) to {png}, {width} x {height} px")


main()
