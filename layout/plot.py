"""Layout plot of a drawn cell"""

import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args(argv)
    if not args.gds.is_file():
        print(f"error: {args.gds} is missing; run make layout or make flow first", file=sys.stderr)
        return 1
    layers = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    if not layers.is_file():
        print(f"error: no layer properties at {layers}", file=sys.stderr)
        return 1

    # Draw every layer of the top cell, whole, on white
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(args.gds), True)
    view.load_layer_props(str(layers))
    view.max_hier()
    view.zoom_fit()
    extent = view.cellview(0).layout().top_cell().dbbox()
    height = int(args.width * extent.height() / max(extent.width(), 1e-9))
    view.save_image(str(args.png), args.width, max(height, 1))
    print(f"plot: {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
