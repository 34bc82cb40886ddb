#!/usr/bin/env python3
"""Prints the time of every bench run of a signoff run, from the runs' logs."""
import re
import sys
from pathlib import Path


def main(argv):
    if len(argv) != 2:
        print("usage: bench_times.py signoff/NAME.toml", file=sys.stderr)
        return 2
    name = Path(argv[1]).stem
    folder = Path("build/signoff") / name / "spec"
    logs = sorted(folder.glob("*/*/command.log"))
    if not logs:
        print(f"no bench logs under {folder}", file=sys.stderr)
        return 1
    total = 0.0
    print(f"{'bench':10} {'run':22} {'wall s':>8} {'cpu s':>8}")
    for path in logs:
        match = re.search(r"bench time: ([0-9.]+) s wall, ([0-9.]+) s cpu", path.read_text(errors="replace"))
        bench, run = path.parent.parent.name, path.parent.name
        if match:
            wall, cpu = float(match.group(1)), float(match.group(2))
            total += cpu
            print(f"{bench:10} {run:22} {wall:8.1f} {cpu:8.1f}")
        else:
            print(f"{bench:10} {run:22} {'no time':>8}  (its driver prints no bench time)")
    print(f"{len(logs)} runs, {total / 60:.1f} CPU-minutes")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
