#!/usr/bin/env python3
"""Layout plot."""
import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
LAYER_PROPERTIES = PDK_ROOT / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
WIDTH = 1200


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", help="GDS that layout/rx_frontend.tcl wrote")
    parser.add_argument("png")
    args = parser.parse_args()
    if not Path(args.gds).is_file():
        sys.exit(f"plot: {args.gds} is missing; make layout draws it")

    # Read the layout and its top cell
    layout = db.Layout()
    layout.read(args.gds)
    tops = layout.top_cells()
    if len(tops) != 1:
        sys.exit(f"plot: {args.gds} has {len(tops)} top cells")
    box = tops[0].dbbox()
    print(f"plot: {tops[0].name} is {box.width():.1f} x {box.height():.1f} um", flush=True)

    # Draw every layer with the kit's colours
    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    if LAYER_PROPERTIES.is_file():
        view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    view.zoom_fit()
    height = round(WIDTH * box.height() / box.width()) if box.width() else WIDTH
    Path(args.png).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(args.png, WIDTH, height)
    print(f"plot: wrote {args.png}")


if __name__ == "__main__":
    main()
