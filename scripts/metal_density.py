"""Metal density of a GDS cell over its bounding box, and the area blocked from fill.

Usage: metal_density.py GDS
"""
import sys

import klayout.db as db

METALS = {"met1": (68, 20), "met2": (69, 20), "met3": (70, 20), "met4": (71, 20), "met5": (72, 20)}
FILL_BLOCKS = {"met1": (62, 24), "met2": (105, 52), "met3": (107, 24), "met4": (112, 4), "met5": (117, 4)}


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    return db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).merged()


def main():
    layout = db.Layout()
    layout.read(sys.argv[1])
    top = layout.top_cell()
    frame = db.Region(top.bbox())
    area = frame.area()
    scale = layout.dbu ** 2
    print(f"{top.name}: {top.dbbox().width():.2f} by {top.dbbox().height():.2f} um, {area * scale:.0f} um2")
    for name, layer in METALS.items():
        metal = region(layout, top, layer)
        blocked = region(layout, top, FILL_BLOCKS[name])
        print(f"{name}: density {metal.area() / area:.1%}, fill blocked over {blocked.area() / area:.1%}")


if __name__ == "__main__":
    main()
