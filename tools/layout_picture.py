#!/usr/bin/env python3

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def picture(gds, png, cell_name, width):
    if not Path(gds).is_file():
        raise RuntimeError(f"{gds}: no such file")
    properties = Path(os.environ.get("PDK_ROOT", "")) / LAYER_PROPERTIES
    if not properties.is_file():
        raise RuntimeError(f"{properties}: no such file, is PDK_ROOT set?")

    view = lay.LayoutView()
    index = view.load_layout(str(gds), True)
    cellview = view.cellview(index)
    layout = cellview.layout()
    if cell_name:
        if layout.cell(cell_name) is None:
            raise RuntimeError(f"{gds}: no cell {cell_name}")
        cellview.cell_name = cell_name
    elif len(layout.top_cells()) != 1:
        raise RuntimeError(f"{gds}: {len(layout.top_cells())} top cells, choose one with --cell")
    box = cellview.cell.dbbox()
    if box.empty():
        raise RuntimeError(f"{gds}: cell {cellview.cell.name} is empty")

    # the kit colours are made for a dark background
    view.load_layer_props(str(properties), index, True)
    view.set_config("background-color", "#000000")
    view.max_hier()
    view.zoom_fit()

    height = min(2 * width, max(width // 8, round(width * box.height() / box.width())))
    Path(png).unlink(missing_ok=True)
    view.save_image_with_options(str(png), width, height, 0, 2, 0, db.DBox(), False)
    if not Path(png).is_file() or Path(png).stat().st_size == 0:
        raise RuntimeError(f"{png}: not written")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw a GDS as a PNG in the kit layer colours.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell", help="top cell (default: the single top cell)")
    parser.add_argument("--width", type=int, default=800, help="picture width in pixels")
    args = parser.parse_args(argv)

    try:
        picture(args.gds, args.png, args.cell, args.width)
    except Exception as error:
        message = str(error).splitlines()[0] if str(error) else type(error).__name__
        print(f"layout_picture: error: {message}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
