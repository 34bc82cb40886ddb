"""Centroids of the matched groups of a drawn block, read from its GDS.

Magic writes each instance's name as GDS property 61. A unit belongs to group G
if its name is G_N, and a group's centroid is the mean of its units' centres
(every group below is made of equal units). Offsets are in um.

Usage: centroids.py GDS
"""
import math
import re
import sys
from collections import defaultdict

import klayout.db as db

PAIRS = {
    "loncaf_cf": [
        ("XM1", "XM4"), ("XM2", "XM3"), ("XMPCO", "XMPCI"), ("XMNCO", "XMNCI"),
        ("XMBP", "XMSP"), ("XMBP", "XMNS"), ("XMBP", "XMNRS"), ("XMBN", "XMSN"), ("XMBN", "XMPS"),
        ("XMBN", "XMPRS"), ("XMPI", "XMPO"), ("XMNI", "XMNO"),
    ],
    "loncaf_ota": [
        ("tail_tail_a", "tail_tail_b"), ("tail_isn", "tail_tail_a"), ("tail_isn", "tail_tail_b"),
        ("tail_isn", "tail_vcp"), ("pmirror_da", "pmirror_sa1"), ("pmirror_sa1", "pmirror_sa2"),
        ("pmirror_db", "pmirror_sb1"), ("pmirror_sb1", "pmirror_sb2"), ("pcascode_xm", "pcascode_na"),
        ("pcascode_xp", "pcascode_nb"), ("pcascode_xm", "pcascode_xp"), ("ncascode_na", "ncascode_xp"),
        ("ncascode_nb", "ncascode_xm"), ("nmirror_ta0", "nmirror_ta1"), ("nmirror_tb0", "nmirror_tb1"),
    ],
}


def centres(path):
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    groups = defaultdict(list)
    for instance in top.each_inst():
        name = instance.property(61)
        match = re.fullmatch(r"(.+)_(\d+)", str(name)) if name else None
        if match:
            box = instance.dbbox()
            groups[match.group(1)].append((box.center().x, box.center().y))
    return top.name, groups


def main():
    cell, groups = centres(sys.argv[1])
    pairs = PAIRS.get(cell)
    if pairs is None:
        print(f"no matched groups listed for {cell}")
        return 1
    worst = 0.0
    for first, second in pairs:
        if not groups.get(first) or not groups.get(second):
            print(f"{first} / {second}: missing from the GDS")
            return 1
        points = [[sum(axis) / len(units) for axis in zip(*units)] for units in (groups[first], groups[second])]
        dx = round(points[1][0] - points[0][0], 3) + 0.0
        dy = round(points[1][1] - points[0][1], 3) + 0.0
        offset = math.hypot(dx, dy)
        worst = max(worst, offset)
        print(f"{first} ({len(groups[first])}) / {second} ({len(groups[second])}): "
              f"dx {dx:+.3f} dy {dy:+.3f} offset {offset:.3f} um")
    print(f"largest offset: {worst:.3f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
