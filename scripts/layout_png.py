#!/usr/bin/env python3
"""Draw a GDS cell to a PNG with the kit's layer colours."""

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("out")
    parser.add_argument("--cell", default=None)
    parser.add_argument("--width", type=int, default=1200)
    arguments = parser.parse_args()

    if not os.path.exists(arguments.gds):
        print(f"layout_png: {arguments.gds} is missing", file=sys.stderr)
        return 1
    if not os.path.exists(LAYER_PROPERTIES):
        print(f"layout_png: {LAYER_PROPERTIES} is missing", file=sys.stderr)
        return 1

    # load the layout and pick the top cell
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(arguments.gds, True)
    view.load_layer_props(LAYER_PROPERTIES)
    layout = view.cellview(index).layout()
    cell = layout.cell(arguments.cell) if arguments.cell else layout.top_cell()
    if cell is None:
        print(f"layout_png: no cell {arguments.cell} in {arguments.gds}", file=sys.stderr)
        return 1
    view.cellview(index).cell = cell
    view.max_hier()
    view.zoom_fit()

    # keep the aspect of the cell
    box = cell.dbbox()
    height = max(200, int(arguments.width * box.height() / box.width()))
    view.save_image(arguments.out, arguments.width, height)
    print(f"layout_png: {cell.name} ({box.width():.1f} um x {box.height():.1f} um) to {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
