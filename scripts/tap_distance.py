"""Distance from every diffusion of a GDS cell to the nearest wired tap of its own well.

A tap counts only if its island reaches metal1 (tap, licon, li, mcon). A pdiff
looks for n+ taps in its own n-well, an ndiff in a deep n-well looks for p+ taps
in that isolated p-well, and any other ndiff for p+ taps in the substrate.
Distances are edge to edge, in um.

Usage: tap_distance.py GDS [--limit UM] [--list]
"""
import argparse
import math
import sys

import klayout.db as db

LAYERS = {
    "diff": (65, 20), "tap": (65, 44), "nwell": (64, 20), "dnwell": (64, 18),
    "nsdm": (93, 44), "psdm": (94, 20), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
}


def read(path):
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    regions = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
        regions[name] = region.merged()
    return layout.dbu, regions


def boxes(region):
    """A region as boxes, so that a ring is measured from its sides and not its hull."""
    return [polygon.bbox() for polygon in region.decompose_trapezoids_to_region().each()]


def gap(a, b):
    dx = max(0, b.left - a.right, a.left - b.right)
    dy = max(0, b.bottom - a.top, a.bottom - b.top)
    return math.hypot(dx, dy)


def wired_taps(regions):
    wired_li = regions["li"].interacting(regions["mcon"])
    wired_licon = regions["licon"].interacting(wired_li)
    taps = regions["tap"]
    wired = taps.interacting(wired_licon)
    return taps, wired


def measure(path):
    dbu, regions = read(path)
    taps, wired = wired_taps(regions)
    ntap = wired & regions["nsdm"]
    ptap = wired & regions["psdm"]
    # a tap island keeps its own polygons, so the well test below sees whole rings
    ntap = wired.interacting(ntap)
    ptap = wired.interacting(ptap) - ntap
    dnwell = regions["dnwell"]
    results = []
    for kind, implant in (("pdiff", "psdm"), ("ndiff", "nsdm")):
        diffusions = (regions["diff"] & regions[implant]).merged()
        for polygon in diffusions.each():
            single = db.Region(polygon)
            if kind == "pdiff":
                well = regions["nwell"].interacting(single)
                candidates = ntap.inside(well) if not well.is_empty() else db.Region()
                where = "n-well"
            else:
                pocket = dnwell.interacting(single)
                if not pocket.is_empty():
                    candidates = ptap.inside(pocket)
                    where = "isolated p-well"
                else:
                    candidates = ptap.outside(dnwell)
                    where = "substrate"
            box = polygon.bbox()
            best = min((gap(box, tap) for tap in boxes(candidates)), default=math.inf)
            results.append((best * dbu, kind, where, box.center().x * dbu, box.center().y * dbu))
    return results, taps.count(), wired.count()


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("--limit", type=float, default=15.0)
    parser.add_argument("--list", action="store_true", help="print every diffusion")
    args = parser.parse_args()

    results, islands, wired = measure(args.gds)
    results.sort(reverse=True)
    over = [row for row in results if row[0] > args.limit]
    if args.list:
        for distance, kind, where, x, y in results:
            print(f"{distance:8.2f} um  {kind} in {where} at ({x:.2f}, {y:.2f})")
    print(f"tap islands: {islands}, wired to metal1: {wired}")
    print(f"diffusions: {len(results)}, over {args.limit:g} um from a wired tap: {len(over)}")
    if results:
        distance, kind, where, x, y = results[0]
        print(f"largest: {distance:.2f} um ({kind} in {where} at {x:.2f}, {y:.2f})")
    return 1 if over else 0


if __name__ == "__main__":
    sys.exit(main())
