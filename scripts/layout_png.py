#!/usr/bin/env python3
"""Draws a GDS as a small PNG with KLayout. Usage: layout_png.py GDS PNG [WIDTH]"""
import sys
from pathlib import Path

import klayout.lay as lay

WIDTH = 800

# SKY130 drawing layers, bottom up: (layer/datatype, colour, KLayout dither pattern)
STYLES = [
    ("64/20", 0xc8c8a0, 1),   # nwell
    ("65/20", 0x40c040, 5),   # diff
    ("65/44", 0x208020, 5),   # tap
    ("66/20", 0xd04040, 5),   # poly
    ("66/44", 0x202020, 0),   # licon
    ("67/20", 0xb070e0, 9),   # li1
    ("67/44", 0x202020, 0),   # mcon
    ("68/20", 0x4080ff, 9),   # met1
    ("68/44", 0x202020, 0),   # via
    ("69/20", 0xe0a030, 5),   # met2
    ("69/44", 0x202020, 0),   # via2
    ("70/20", 0x6fa8dc, 3),   # met3
    ("89/44", 0xa0a0a0, 1),   # capm
    ("70/44", 0x909090, 1),   # via3
    ("71/20", 0xe06666, 5),   # met4
    ("71/44", 0x909090, 1),   # via4
    ("97/44", 0xa0a0a0, 1),   # capm2
    ("72/20", 0x20a0a0, 9),   # met5
]
LABELS = ["67/5", "68/5", "69/5", "70/5", "71/5", "72/5"]


def add_layer(view, source, colour, pattern):
    node = lay.LayerPropertiesNode()
    node.source = source
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = pattern
    node.width = 1
    view.insert_layer(view.end_layers(), node)


def main():
    gds, png = Path(sys.argv[1]), Path(sys.argv[2])
    width = int(sys.argv[3]) if len(sys.argv) > 3 else WIDTH

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-color", "#000000")
    view.set_config("default-text-size", "4")
    view.load_layout(str(gds), False)
    view.clear_layers()
    for source, colour, pattern in STYLES:
        add_layer(view, source, colour, pattern)
    for source in LABELS:
        add_layer(view, source, 0x000000, 1)
    view.max_hier()
    view.zoom_fit()

    box = view.box()
    height = max(1, round(width * box.height() / box.width()))
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(png), width, height, 0, 0, 0, box, False)


if __name__ == "__main__":
    main()
