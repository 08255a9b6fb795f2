#!/usr/bin/env python3
"""Layout plot."""

import argparse
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = Path("sky130A/libs.tech/klayout/tech/sky130A.lyp")


def main():
    parser = argparse.ArgumentParser(description="Draw a GDS cell to a PNG with the kit's layer colours")
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--cell", help="top cell (default: the only top cell)")
    parser.add_argument("--width", type=int, default=900, help="image width in pixels")
    parser.add_argument("--pdk-root", type=Path, required=True)
    args = parser.parse_args()

    # Check the inputs
    if not args.gds.is_file():
        sys.exit(f"plot_layout: no GDS file {args.gds}")
    properties = args.pdk_root / LAYER_PROPERTIES
    if not properties.is_file():
        sys.exit(f"plot_layout: no layer properties {properties}")
    if args.width < 100:
        sys.exit(f"plot_layout: width {args.width} is under 100 pixels")

    # Load the layout
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(args.gds), True)
    layout = view.cellview(index).layout()
    tops = [cell.name for cell in layout.top_cells()]
    name = args.cell or (tops[0] if len(tops) == 1 else None)
    if name is None:
        sys.exit(f"plot_layout: {args.gds} has top cells {', '.join(tops)}; name one with --cell")
    cell = layout.cell(name)
    if cell is None:
        sys.exit(f"plot_layout: {args.gds} has no cell {name}")
    view.cellview(index).cell = cell
    view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()

    # Draw at the cell's aspect ratio
    box = cell.dbbox()
    height = max(100, round(args.width * box.height() / box.width()))
    args.png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(args.png), args.width, height)
    print(f"plot_layout: {name}, {box.width():.1f} um x {box.height():.1f} um, written to {args.png}")


if __name__ == "__main__":
    main()
