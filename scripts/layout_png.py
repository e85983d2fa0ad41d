#!/usr/bin/env python3
# ============================================================================
# layout_png.py    PNG picture of a GDS layout in the kit's colours
# ============================================================================

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

KIT_LAYERS = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds", help="layout to draw")
    parser.add_argument("png", help="picture to write")
    parser.add_argument("--cell", help="top cell to draw, by default the only one")
    parser.add_argument("--width", type=int, default=600, help="width in pixels")
    parser.add_argument("--layers", help="KLayout layer properties, by default the kit's")
    args = parser.parse_args()

    layers = args.layers
    if layers is None:
        if "PDK_ROOT" not in os.environ:
            sys.exit("error: PDK_ROOT is not set and no --layers was given")
        layers = str(Path(os.environ["PDK_ROOT"]) / KIT_LAYERS)
    for path in (args.gds, layers):
        if not Path(path).is_file():
            sys.exit(f"error: {path} is missing")

    # -------------------------------------------------------------------------
    # View
    # -------------------------------------------------------------------------

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(args.gds, False)
    view.load_layer_props(layers)

    layout = view.cellview(index).layout()
    if args.cell:
        cell = layout.cell(args.cell)
        if cell is None:
            sys.exit(f"error: {args.gds} has no cell {args.cell}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = " ".join(top.name for top in tops)
            sys.exit(f"error: {args.gds} has {len(tops)} top cells ({names}), give --cell")
        cell = tops[0]
    view.cellview(index).cell = cell

    view.max_hier()
    view.zoom_fit()

    # -------------------------------------------------------------------------
    # Picture
    # -------------------------------------------------------------------------

    box = cell.dbbox()
    if box.empty() or box.width() <= 0:
        sys.exit(f"error: cell {cell.name} of {args.gds} is empty")
    height = max(1, round(args.width * box.height() / box.width()))
    view.save_image_with_options(args.png, args.width, height, 0, 0, 0, box, False)
    print(f"{args.png}: {cell.name}, {box.width():.1f} x {box.height():.1f} um, "
          f"{args.width} x {height} pixels")


if __name__ == "__main__":
    main()
