#!/usr/bin/env python3
"""Renders a GDS to a small PNG, a few layers in flat colours."""
import argparse
import os
import sys

import pya

# layer/datatype, colour, dither pattern (0 solid, 1 hollow, 5 hatched)
LAYERS = [
    ("31/0", 0x9fc5e8, 5, "NWell"),
    ("1/0", 0x6aa84f, 0, "Activ"),
    ("14/0", 0xe69138, 1, "pSD"),
    ("5/0", 0xcc0000, 0, "GatPoly"),
    ("8/0", 0x3d85c6, 5, "Metal1"),
    ("10/0", 0xb45f06, 5, "Metal2"),
    ("30/0", 0x674ea7, 0, "Metal3"),
    ("50/0", 0x38761d, 0, "Metal4"),
    ("67/0", 0x999999, 1, "Metal5"),
    ("36/0", 0xc27ba0, 5, "MIM"),
]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1000)
    args = parser.parse_args()
    if not os.path.isfile(args.gds):
        sys.exit(f"{args.gds}: no such GDS")

    view = pya.LayoutView()
    view.load_layout(args.gds, False)
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "false")
    view.set_config("grid-visible", "false")
    view.clear_layers()
    for source, colour, pattern, name in LAYERS:
        node = pya.LayerPropertiesNode()
        node.source = source
        node.name = name
        node.fill_color = node.frame_color = colour
        node.dither_pattern = pattern
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(1.0, 1.0)
    view.zoom_box(box)
    height = max(1, int(args.width * box.height() / box.width()))
    os.makedirs(os.path.dirname(args.png) or ".", exist_ok=True)
    view.save_image_with_options(args.png, args.width, height, 0, 0, 0, box, False)
    print(f"{args.png}: {args.width} x {height} px, {os.path.getsize(args.png) // 1024} kB")


if __name__ == "__main__":
    main()
