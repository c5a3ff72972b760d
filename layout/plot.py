"""PNG of a cell's GDS, with the kit's layer colours."""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--cell", help="top cell, default the file's only top cell")
    parser.add_argument("--width", type=int, default=800)
    args = parser.parse_args()

    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        sys.exit("PDK_ROOT is not set")
    layers = Path(pdk) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
    if not layers.is_file():
        sys.exit(f"{layers} is missing")
    if not args.gds.is_file():
        sys.exit(f"{args.gds} is missing")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.load_layout(str(args.gds))
    view.load_layer_props(str(layers))
    layout = view.cellview(0).layout()
    if args.cell:
        cell = layout.cell(args.cell)
        if cell is None:
            sys.exit(f"{args.cell} is not in {args.gds}")
        view.select_cell(cell.cell_index(), 0)
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            sys.exit(f"{args.gds} has {len(tops)} top cells, name one with --cell")
        cell = tops[0]
    view.max_hier()

    # Keep the aspect of the drawing, with a small margin.
    box = cell.dbbox()
    box = box.enlarged(0.02 * box.width(), 0.02 * box.height())
    height = max(1, round(args.width * box.height() / box.width()))
    args.png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(args.png), args.width, height, 0, 1, 0, box, False)
    print(f"wrote {args.png} ({args.width} x {height})")


if __name__ == "__main__":
    main()
