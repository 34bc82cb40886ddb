#!/usr/bin/env python3
"""Runs the sequencer's self-checking bench and reset test in Icarus; prints failures and unknown outputs."""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "loncaf_seq.sv"
BENCHES = ROOT / "benches" / "logic"

# testbench, its sources, and the figure that its last lines must carry
RUNS = {
    "loncaf_seq_tb": (["loncaf_core_model.sv", "loncaf_seq_tb.sv"], "failures"),
    "loncaf_seq_reset_tb": (["loncaf_seq_reset_tb.sv"], "unknown_outputs"),
}


class BenchError(RuntimeError):
    pass


def run(command, folder, log_name):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / log_name).write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {log_name}")
    return result.stdout + result.stderr


def figure(text, name, log_name):
    values = re.findall(rf"^{name} = (\d+)$", text, re.MULTILINE)
    if len(values) != 1 or "$finish called" not in text:
        raise BenchError(f"no single '{name}' line before $finish in {log_name}")
    return int(values[0])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ""))
    if not os.environ.get("SIGNOFF_DIR") or not folder.is_dir():
        raise BenchError("SIGNOFF_DIR is not a folder")
    figures = {}
    for top, (sources, name) in RUNS.items():
        program = f"{top}.vvp"
        run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", program,
             *[str(BENCHES / source) for source in sources], str(RTL)], folder, f"{top}_compile.log")
        output = run(["vvp", "-n", program], folder, f"{top}.log")
        figures[name] = figure(output, name, f"{top}.log")
    return figures


if __name__ == "__main__":
    try:
        results = main()
    except (BenchError, OSError) as error:
        if os.environ.get("SIGNOFF_DIR"):
            Path(os.environ["SIGNOFF_DIR"], "logic_bench_error.log").write_text(f"{error}\n")
        sys.exit(1)
    for key, value in results.items():
        print(f"{key} = {value}")
