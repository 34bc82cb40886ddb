#!/usr/bin/env python3
"""Largest distance from any diffusion to a tap contact that is wired to metal1.

Usage: wired_tap_reach.py GDS [CELL]. Run with $PYTHON_EXE (KLayout module).
Prints the distance, where it occurs, and any tap that has no contact to metal1.
"""
import sys

import klayout.db as db

# SKY130 drawing layers
DIFF, TAP, LICON, LI, MCON, MET1 = (65, 20), (65, 44), (66, 44), (67, 20), (67, 44), (68, 20)


def main(argv):
    if len(argv) not in (2, 3):
        raise SystemExit(__doc__.strip().splitlines()[2])
    layout = db.Layout()
    layout.read(argv[1])
    cell = layout.cell(argv[2]) if len(argv) == 3 else layout.top_cell()

    def region(pair):
        merged = db.Region(cell.begin_shapes_rec(layout.layer(*pair)))
        merged.merge()
        return merged

    diff, tap, licon, li, mcon, met1 = map(region, (DIFF, TAP, LICON, LI, MCON, MET1))

    # a tap contact counts where its li carries an mcon under metal1
    wired_li = li.interacting(mcon & met1)
    contacts = (licon & tap).interacting(wired_li)
    floating = tap.not_interacting(contacts)

    # smallest grown contact region that covers every diffusion, to 10 nm
    dbu = layout.dbu
    low, high = 0, int(50 / dbu)
    while high - low > int(0.01 / dbu):
        middle = (low + high) // 2
        if (diff - contacts.sized(middle)).is_empty():
            high = middle
        else:
            low = middle
    left = diff - contacts.sized(low)
    where = left.bbox().center().to_dtype(dbu) if not left.is_empty() else None
    print(f"largest diffusion to wired tap contact: {high * dbu:.2f} um"
          + (f" near ({where.x:.1f}, {where.y:.1f})" if where else ""))
    print(f"tap contacts wired: {contacts.count()}, tap regions without a wired contact: {floating.count()}")
    for polygon in floating.each():
        box = polygon.bbox().to_dtype(dbu)
        print(f"  floating tap at ({box.center().x:.2f}, {box.center().y:.2f})")


if __name__ == "__main__":
    main(sys.argv)
