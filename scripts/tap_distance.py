#!/usr/bin/env python3
"""Farthest point of any diffusion from a wired tap of its own well, read from a GDS.

Usage: $PYTHON_EXE scripts/tap_distance.py GDS [CELL]

A tap counts as wired when its contacts reach local interconnect that carries
an mcon under metal1. nmos diffusion is measured to p+ taps and pmos diffusion
to n+ taps. Prints the worst diffusions, then the largest distance in um.
"""
import sys

import klayout.db as db
import numpy as np

LAYERS = {"diff": (65, 20), "tap": (65, 44), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
          "met1": (68, 20), "nsdm": (93, 44), "psdm": (94, 20)}
STEP = 0.1


def regions(path, cell_name):
    layout = db.Layout()
    layout.read(path)
    top = layout.cell(cell_name) if cell_name else layout.top_cell()
    found = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        found[name] = db.Region(top.begin_shapes_rec(index)).merged() if index is not None else db.Region()
    return found, layout.dbu


def wired_taps(found):
    wired_li = found["li"].interacting(found["mcon"] & found["met1"])
    contacts = found["licon"].interacting(wired_li)
    return found["tap"].interacting(contacts)


def segments(region, dbu):
    rows = [(edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y) for edge in region.edges().each()]
    return np.array(rows, dtype=float) * dbu


def distance_to(points, edges):
    """Least distance from each point to a set of segments."""
    a = edges[:, 0:2]
    b = edges[:, 2:4]
    span = b - a
    length = np.maximum((span ** 2).sum(axis=1), 1e-12)
    best = np.full(len(points), np.inf)
    for start in range(0, len(points), 2000):
        chunk = points[start:start + 2000, None, :]
        t = np.clip(((chunk - a) * span).sum(axis=2) / length, 0.0, 1.0)
        nearest = a + t[..., None] * span
        best[start:start + 2000] = np.sqrt(((chunk - nearest) ** 2).sum(axis=2)).min(axis=1)
    return best


def samples(polygon, dbu):
    box = polygon.bbox()
    xs = np.arange(box.left * dbu, box.right * dbu + 1e-9, STEP)
    ys = np.arange(box.bottom * dbu, box.top * dbu + 1e-9, STEP)
    inside = [(x, y) for x in xs for y in ys if polygon.inside(db.Point(round(x / dbu), round(y / dbu)))]
    return np.array(inside) if inside else np.array([[box.center().x * dbu, box.center().y * dbu]])


def main(argv):
    if len(argv) not in (2, 3):
        print(__doc__, file=sys.stderr)
        return 2
    found, dbu = regions(argv[1], argv[2] if len(argv) == 3 else None)
    taps = wired_taps(found)
    unwired = found["tap"] - taps
    results = []
    for kind, implant, tap_implant in (("nmos", "nsdm", "psdm"), ("pmos", "psdm", "nsdm")):
        diffusion = found["diff"] & found[implant]
        edges = segments(taps & found[tap_implant], dbu)
        for polygon in diffusion.each():
            points = samples(polygon, dbu)
            farthest = float(distance_to(points, edges).max())
            centre = polygon.bbox().center()
            results.append((farthest, kind, centre.x * dbu, centre.y * dbu))
    results.sort(reverse=True)
    for farthest, kind, x, y in results[:5]:
        print(f"{kind} diffusion at ({x:.2f}, {y:.2f}) um: {farthest:.2f} um to a wired tap")
    print(f"taps without metal: {unwired.count()}")
    print(f"largest distance: {results[0][0]:.2f} um over {len(results)} diffusions")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
