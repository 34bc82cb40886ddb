#!/usr/bin/env python3
"""Prints the trim-step table of the datasheet from a run of `make trim-step`."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas import runlog  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
STEPS = ["0to7", "7to0", "3to4", "4to3"]
FIGURES = [("glitch_na", "glitch, nA", "{:+.0f}"), ("settle_us", "within 200 nA after, us", "{:.2f}"),
           ("drift_na", "drift from 5 us to 60 us, nA", "{:+.0f}")]


def figures(run, corner):
    needed = [f"{key}_{step}" for key, _, _ in FIGURES for step in STEPS]
    try:
        return runlog.bench_figures(run / "spec", "trim_step", corner, needed)
    except ValueError as error:
        raise SystemExit(str(error))


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: trim_step_table.py RUN_FOLDER")
    run = Path(argv[1])
    table = {corner: figures(run, corner) for corner in CORNERS}
    print("| Step | Figure | " + " | ".join(CORNERS) + " |")
    print("|---|---|" + "---|" * len(CORNERS))
    for step in STEPS:
        code_from, code_to = step.split("to")
        for key, label, form in FIGURES:
            cells = [form.format(table[corner][f"{key}_{step}"]) for corner in CORNERS]
            print(f"| {code_from} to {code_to} | {label} | " + " | ".join(cells) + " |")


if __name__ == "__main__":
    main(sys.argv)
