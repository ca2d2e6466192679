#!/usr/bin/env python3
"""A PNG of one cell of a GDS file, drawn by KLayout in batch with the kit's layer colours."""

import argparse
import os

import klayout.db as db
import klayout.lay as lay

COLOURS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=700, help="pixels across")
    args = parser.parse_args(argv)

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(args.gds, True)
    layout = view.cellview(index).layout()
    if not layout.has_cell(args.cell):
        raise SystemExit(f"layout_picture: {args.gds} has no cell {args.cell}")
    view.cellview(index).cell = layout.cell(args.cell)
    if os.path.exists(COLOURS):
        view.load_layer_props(COLOURS)
    view.max_hier()
    view.zoom_fit()
    box = layout.cell(args.cell).dbbox()
    height = round(args.width * box.height() / box.width())
    view.save_image(args.png, args.width, height)


if __name__ == "__main__":
    main()
