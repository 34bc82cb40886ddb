#!/usr/bin/env python3
"""Estimates the area of the undrawn blocks from their schematics, scaled by the drawn ones.

Usage: area_estimate.py CF_UM2 OTA_UM2 CAPS_UM2, the drawn blocks' areas from LVS.
Prints each block's device footprint and its estimated area.
"""
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
# one finger: gate length plus a contacted diffusion, by the gate width plus the
# diffusion's overlap of the contact row
CONTACTED_PITCH = 0.56
WIDTH_OVERHEAD = 0.5
# a res_high_po serpentine at the kit's least poly resistor spacing with its
# implant margins, plus the two contact heads
RESISTOR_PITCH = 1.7
RESISTOR_HEADS = 4.0
# a lone MIM plate with its metal3 margin and via strip
PLATE_MARGIN = 4.0


def parameters(line):
    return {key: float(value) for key, value in re.findall(r"(\w+)=([-+0-9.eE]+)", line)}


def footprints(path):
    """(MOSFET footprint, MIM footprint, resistor footprint) in um2 of one schematic."""
    mos = cap = resistor = 0.0
    for line in Path(path).read_text().splitlines():
        if not line.lower().startswith("x"):
            continue
        values = parameters(line)
        if re.search(r"sky130_fd_pr__[np]fet_", line):
            fingers = values.get("nf", 1)
            mos += (fingers * (values["l"] + CONTACTED_PITCH) + CONTACTED_PITCH) * (values["w"] / fingers + WIDTH_OVERHEAD)
        elif "cap_mim_m3_1" in line:
            cap += (values["w"] + PLATE_MARGIN) * (values["l"] + PLATE_MARGIN)
        elif "res_high_po" in line:
            resistor += (values["l"] + RESISTOR_HEADS) * RESISTOR_PITCH
    return mos, cap, resistor


def main(argv):
    if len(argv) != 4:
        raise SystemExit("usage: area_estimate.py CF_UM2 OTA_UM2 CAPS_UM2")
    drawn = dict(zip(["loncaf_cf", "loncaf_ota", "loncaf_caps"], map(float, argv[1:])))
    prints = {block: footprints(ROOT / "ip" / f"{block}.spice")
              for block in ["loncaf_cf", "loncaf_ota", "loncaf_caps", "loncaf_bias", "loncaf_wake"]}

    # wiring and matching overhead of the drawn blocks
    mos_factor = (drawn["loncaf_cf"] + drawn["loncaf_ota"]) / (prints["loncaf_cf"][0] + prints["loncaf_ota"][0])
    print(f"drawn area over MOSFET footprint: {mos_factor:.2f}")
    total = sum(drawn.values())
    for block in ["loncaf_bias", "loncaf_wake"]:
        mos, cap, resistor = prints[block]
        # the filter resistors lie under the MIM plates where they fit
        estimate = mos * mos_factor + cap + max(resistor - cap, 0.0)
        total += estimate
        print(f"{block}: MOSFETs {mos:.0f}, MIM {cap:.0f}, resistors {resistor:.0f} um2 of footprint, "
              f"estimated {estimate:.0f} um2")
    print(f"analog macro, drawn core plus estimates: {total:.0f} um2")


if __name__ == "__main__":
    main(sys.argv)
