#!/usr/bin/env python3
"""Area of the analog macro: every block from LVS, plus an estimate of the wiring channels between them.

Usage: area_estimate.py REPORT.json, the report of `signoff run signoff/loncaf_core.toml`.
"""
import json
import sys

BLOCKS = ["loncaf_cf", "loncaf_ota", "loncaf_caps", "loncaf_bias", "loncaf_wake", "loncaf_vdet"]
# Each block is taken as square, with a channel of this width along one side
# for the nets between blocks: 18 metal2 tracks at 0.8 um, plus the shield lines.
CHANNEL_UM = 16.0


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: area_estimate.py REPORT.json")
    figures = json.load(open(argv[1]))["figures"]
    missing = [block for block in BLOCKS if f"{block}.area_um2" not in figures]
    if missing:
        raise SystemExit(f"no area from LVS for {', '.join(missing)}")
    total = 0.0
    channels = 0.0
    for block in BLOCKS:
        area = float(figures[f"{block}.area_um2"])
        total += area
        channels += CHANNEL_UM * area**0.5
        print(f"{block}: {area:.0f} um2 from LVS")
    print(f"blocks: {total:.0f} um2")
    print(f"channels between blocks, estimated: {channels:.0f} um2")
    print(f"analog macro, blocks plus estimated channels: {total + channels:.0f} um2")


if __name__ == "__main__":
    main(sys.argv)
