"""Figures that a command bench prints into its run folder's command.log."""
import re
from pathlib import Path

FIGURE = re.compile(r"^(\w+) = (\S+)$")


def bench_figures(spec, bench, corner, needed=()):
    """Figures of one bench at one corner, from SPEC/BENCH/CORNER/command.log.

    Each figure is a line "name = number". A missing log, a log with no
    figure, a figure line whose value is not a number, or a needed name that
    the log lacks raises ValueError.
    """
    log = Path(spec) / bench / corner / "command.log"
    if not log.is_file():
        raise ValueError(f"{log}: no log of the {bench} bench")
    figures = {}
    for line in log.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise ValueError(f"{log}: figure line not a number: {line.strip()}") from None
    if not figures:
        raise ValueError(f"{log}: no figures")
    missing = [name for name in needed if name not in figures]
    if missing:
        raise ValueError(f"{log}: no {', '.join(missing)}")
    return figures
