#!/usr/bin/env python3
"""Runs the stock OpenROAD flow on the wake-up sequencer; prints violations, slack per corner and leakage."""
import json
import os
import re
import shutil
import signal
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
# generous bound on a run of about a minute, so that a hung step fails
FLOW_TIMEOUT = 900

# Each corner is timed in a session of its own Liberty and the routed
# parasitics, as the flow's own figures are the worst over both.
STA_SCRIPT = """
read_db {results}/6_final.odb
define_corners slow fast
read_liberty -corner slow {slow}
read_liberty -corner fast {fast}
set sta_recovery_removal_checks_enabled 1
set sta_gated_clock_checks_enabled 1
read_sdc {results}/6_final.sdc
read_spef {results}/6_final.spef
foreach corner {{slow fast}} {{
    foreach delay {{max min}} {{
        puts "== $corner $delay"
        report_checks -path_delay $delay -scenes $corner -format slack_only -digits 4
        report_checks -path_delay $delay -scenes $corner -format full_clock_expanded
    }}
}}
"""


class FlowError(RuntimeError):
    pass


def make_variable(config, name):
    """A variable of the design configuration as make expands it."""
    result = subprocess.run(["make", "--no-print-directory", "-f", str(config), "-f", "-", "show"],
                            input=f"show:\n\t@echo $({name})\n", capture_output=True, text=True)
    value = result.stdout.strip()
    if result.returncode != 0 or not value:
        raise FlowError(f"{name} not set in {config}")
    return value


def read(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path.read_text()


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ""))
    if not os.environ.get("SIGNOFF_DIR") or not folder.is_dir():
        raise FlowError("SIGNOFF_DIR is not a folder")
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")

    # The flow's Makefile splits paths at spaces, and a clone may sit in a
    # folder that has them, so the flow runs on a copy of flow/ and rtl/ under
    # /tmp, and its work folder moves into the run folder afterwards.
    stage = Path(tempfile.mkdtemp(prefix="loncaf_flow_", dir="/tmp"))
    try:
        for name in ("flow", "rtl"):
            shutil.copytree(ROOT / name, stage / name)
        return run_flow(stage / "flow" / "config.mk", stage / "orfs", folder, flow_home)
    finally:
        if (stage / "orfs").is_dir():
            shutil.rmtree(folder / "orfs", ignore_errors=True)
            shutil.move(stage / "orfs", folder / "orfs")
        shutil.rmtree(stage, ignore_errors=True)


def run_flow(config, work, folder, flow_home):
    # stock flow, RTL to routed and reported block
    env = dict(os.environ, NUM_CORES="3")
    with open(folder / "flow.log", "w") as log:
        make = subprocess.Popen(["make", "-C", flow_home, f"DESIGN_CONFIG={config}", f"WORK_HOME={work}"],
                                stdout=log, stderr=subprocess.STDOUT, env=env, start_new_session=True)
        try:
            make.wait(timeout=FLOW_TIMEOUT)
        except subprocess.TimeoutExpired:
            # the hung tool is a child of make, so the whole group goes
            os.killpg(make.pid, signal.SIGTERM)
            make.wait()
            raise FlowError(f"flow still running after {FLOW_TIMEOUT} s")
    if make.returncode != 0:
        raise FlowError(f"flow exited with {make.returncode}, see flow.log")
    base = Path("sky130hd") / "loncaf_seq" / "base"
    results, reports, logs = (work / kind / base for kind in ("results", "reports", "logs"))

    # router violations
    route = json.loads(read(logs / "5_2_route.json"))
    listed = len(re.findall(r"^\s*violation type", read(reports / "5_route_drc.rpt"), re.MULTILINE))
    try:
        violations = max(route["detailedroute__route__drc_errors"], listed) \
            + route["detailedroute__antenna__violating__nets"]
    except KeyError as missing:
        raise FlowError(f"no {missing} in 5_2_route.json")

    # slack at each corner apart
    slow, fast = make_variable(config, "SLOW_LIB_FILES"), make_variable(config, "FAST_LIB_FILES")
    (folder / "corners.tcl").write_text(STA_SCRIPT.format(results=results, slow=slow, fast=fast))
    result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", "-threads", "1", "corners.tcl"],
                            cwd=folder, capture_output=True, text=True)
    (folder / "corners.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "[ERROR" in result.stdout + result.stderr:
        raise FlowError("corner timing failed, see corners.log")
    slack = {}
    for corner, delay, table in re.findall(r"^== (\w+) (max|min)\n.*?-{20,}\n(.*?)\n\n", result.stdout,
                                           re.MULTILINE | re.DOTALL):
        slack[corner, delay] = min(float(line.split()[-1]) for line in table.splitlines())
    if len(slack) != 4:
        raise FlowError("corners.log lacks a slack")

    # leakage at the fast corner from the flow's power report
    finish = read(reports / "6_finish.rpt")
    power = re.search(r"^Corner: fast\nGroup .*Leakage.*\n(?:.*\n){1,12}?Total\s+\S+\s+\S+\s+(\S+)\s", finish, re.MULTILINE)
    voltage = re.search(r"^\s*nom_voltage\s*:\s*([0-9.]+)", read(Path(fast)), re.MULTILINE)
    if not power or not voltage:
        raise FlowError("no fast-corner leakage in 6_finish.rpt or no voltage in the fast Liberty")
    leakage = float(power.group(1))

    # routed block
    report = json.loads(read(logs / "6_report.json"))
    try:
        die_area = report["finish__design__die__area"]
    except KeyError:
        raise FlowError("no die area in 6_report.json")

    return {
        "violations": violations,
        "setup_slack_slow_ns": slack["slow", "max"],
        "hold_slack_slow_ns": slack["slow", "min"],
        "setup_slack_fast_ns": slack["fast", "max"],
        "hold_slack_fast_ns": slack["fast", "min"],
        "leakage_fast_nw": leakage * 1e9,
        "leakage_fast_ua": leakage / float(voltage.group(1)) * 1e6,
        "die_area_um2": die_area,
    }


if __name__ == "__main__":
    try:
        figures = main()
    except (FlowError, OSError, ValueError) as error:
        if os.environ.get("SIGNOFF_DIR"):
            Path(os.environ["SIGNOFF_DIR"], "flow_error.log").write_text(f"{error}\n")
        sys.exit(1)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
