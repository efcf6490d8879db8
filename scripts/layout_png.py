#!/usr/bin/env python3
import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

# Drawing order, bottom up: (layer, datatype, colour)
LAYERS = [
    (1, 0, 0x00c000),    # Activ
    (14, 0, 0xc08000),   # pSD
    (8, 0, 0x3070ff),    # Metal1
    (10, 0, 0xd0d000),   # Metal2
    (30, 0, 0xff60a0),   # Metal3
    (50, 0, 0x40d0d0),   # Metal4
    (67, 0, 0xa060ff),   # Metal5
    (36, 0, 0xff3030),   # MIM
    (126, 0, 0xffa040),  # TopMetal1
]


def main():
    parser = argparse.ArgumentParser(description="Render a GDS top cell to a PNG.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1200)
    args = parser.parse_args()

    if not os.path.isfile(args.gds):
        sys.exit(f"layout_png: no such GDS: {args.gds}")
    layout = db.Layout()
    layout.read(args.gds)
    top = layout.top_cells()
    if len(top) != 1:
        sys.exit(f"layout_png: expected one top cell in {args.gds}, found {len(top)}")
    box = top[0].dbbox()
    if box.empty():
        sys.exit(f"layout_png: the top cell of {args.gds} is empty")
    height = max(1, round(args.width * box.height() / box.width()))

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(args.gds, True)
    view.max_hier()
    for layer, datatype, colour in LAYERS:
        properties = lay.LayerProperties()
        properties.source = f"{layer}/{datatype}@{index + 1}"
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = 5
        properties.transparent = False
        view.insert_layer(view.end_layers(), properties)
    view.zoom_box(box.enlarged(box.width() * 0.01, box.height() * 0.01))
    view.save_image(args.png, args.width, height)


if __name__ == "__main__":
    main()
