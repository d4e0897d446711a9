#!/usr/bin/env python3
# Generates the layout plots for the docs from a GDS

import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def plot(gds, png, width):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds))
    if not LAYER_PROPERTIES.is_file():
        raise SystemExit(f"error: layer properties {LAYER_PROPERTIES} not found")
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    view.zoom_fit()

    # keep the cell's aspect ratio
    box = view.active_cellview().cell.dbbox()
    if box.empty():
        raise SystemExit(f"error: {gds} has an empty top cell")
    height = max(120, round(width * box.height() / box.width()))
    view.save_image(str(png), width, height)
    print(f"plot: {gds} ({box.width():.1f} x {box.height():.1f} um) -> {png}, {width} x {height} px")


def main():
    parser = argparse.ArgumentParser(description="Write a PNG of a GDS layout.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--width", type=int, default=1000)
    args = parser.parse_args()
    if not args.gds.is_file() or args.gds.stat().st_size == 0:
        sys.exit(f"error: {args.gds} is missing or empty")
    args.png.parent.mkdir(parents=True, exist_ok=True)
    plot(args.gds, args.png, args.width)


if __name__ == "__main__":
    main()
