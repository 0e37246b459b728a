#!/usr/bin/env python3
# ============================================================================
# plot_layout.py    Picture of the drawn oscillator
# ============================================================================

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
HIDDEN = {(235, 4)}   # cell boundaries


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds", help="layout to draw")
    parser.add_argument("png", help="picture to write")
    parser.add_argument("--width", type=int, default=1600, help="pixels")
    args = parser.parse_args()
    if not Path(args.gds).is_file():
        sys.exit(f"{args.gds}: no layout")

    view = lay.LayoutView()
    view.load_layout(args.gds)
    if not view.active_cellview().is_valid():
        sys.exit(f"{args.gds}: unreadable layout")
    view.load_layer_props(str(PROPERTIES))
    view.max_hier()
    layer = view.begin_layers()
    while not layer.at_end():
        props = layer.current()
        if (props.source_layer, props.source_datatype) in HIDDEN:
            props.visible = False
            view.set_layer_properties(layer, props)
        layer.next()

    outline = view.active_cellview().cell.dbbox()
    view.zoom_box(outline.enlarged(1, 1))
    height = round(args.width * (outline.height() + 2) / (outline.width() + 2))
    view.save_image(args.png, args.width, height)


if __name__ == "__main__":
    main()
