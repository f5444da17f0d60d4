#!/usr/bin/env python3
"""Ludvane calibration logic, routed flow"""

import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

BENCH = "flow"
ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
WORK = ROOT / "build" / "flow"
PLATFORM = "ihp-sg13g2"
DESIGN = "ludvane_ctrl"
CORNERS = ("slow", "fast")
CORES = 2


class FlowError(Exception):
    pass


def stage_dir(kind):
    return WORK / kind / PLATFORM / DESIGN / "base"


def run_flow(flow_home):
    """runs the stock flow to its final report, printing each step as it starts"""
    command = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}",
               f"FLOW_HOME={flow_home}", f"NUM_CORES={CORES}", "finish"]
    env = dict(os.environ, TMPDIR="/tmp", FLOW_HOME=str(flow_home))
    log_path = WORK / "flow.log"
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, cwd=WORK, env=env, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                   text=True)
        for line in process.stdout:
            log.write(line)
            step = re.match(r"Running (\S+)\.tcl, stage (\S+)", line)
            synthesis = re.match(r"\S+/synth\.sh \S+/(\S+)\.tcl \S+/(\S+)\.log", line)
            if step:
                print(f"{BENCH}: {step.group(2)} ({step.group(1)})", flush=True)
            elif synthesis:
                print(f"{BENCH}: {synthesis.group(2)} ({synthesis.group(1)})", flush=True)
        process.wait()
    if process.returncode != 0:
        print("\n".join(log_path.read_text().splitlines()[-15:]), file=sys.stderr)
        raise FlowError(f"make exited with {process.returncode}, see {log_path.relative_to(ROOT)}")


def read_figures():
    """slack at each corner and the cell count and area, as the final report's hook wrote them"""
    path = stage_dir("reports") / "ludvane_figures.txt"
    if not path.exists():
        raise FlowError(f"{path} is missing")
    slack = {}
    info = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] in ("setup_slack", "hold_slack"):
            slack[(fields[0], fields[1])] = number(fields[2], line)
        elif len(fields) == 2 and fields[0] in ("cells", "cell_area_um2", "die_area_um2"):
            info[fields[0]] = number(fields[1], line)
        else:
            raise FlowError(f"{path}: unexpected line '{line}'")
    for check in ("setup_slack", "hold_slack"):
        for corner in CORNERS:
            if (check, corner) not in slack:
                raise FlowError(f"{path} has no {check} at corner {corner}")
    for name in ("cells", "cell_area_um2", "die_area_um2"):
        if name not in info:
            raise FlowError(f"{path} has no {name}")
    return slack, info


def number(text, line):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"not a number in '{line}'") from None
    if not math.isfinite(value):
        raise FlowError(f"not a finite number in '{line}'")
    return value


def check_derate():
    """the final report's constraints, as the flow wrote them, must still carry the 5% derates"""
    path = stage_dir("results") / "6_1_fill.sdc"
    if not path.exists():
        raise FlowError(f"{path} is missing")
    text = path.read_text()
    for side, factor in (("early", 0.95), ("late", 1.05)):
        found = [float(value) for value in re.findall(rf"set_timing_derate -{side} ([0-9.]+)", text)]
        if not found or any(abs(value - factor) > 1e-9 for value in found):
            raise FlowError(f"{path}: no {side} derate of {factor}")


def route_violations():
    """violations in the router's last report, which must agree with the count in its log"""
    log = stage_dir("logs") / "5_2_route.log"
    if not log.exists():
        raise FlowError(f"{log} is missing")
    counts = re.findall(r"Number of violations = (\d+)\.", log.read_text())
    if not counts:
        raise FlowError(f"{log} gives no violation count")
    logged = int(counts[-1])

    report = stage_dir("reports") / "5_route_drc.rpt"
    if not report.exists():
        raise FlowError(f"{report} is missing")
    reported = len(re.findall(r"^\s*violation type:", report.read_text(), re.MULTILINE))
    if reported != logged:
        raise FlowError(f"{report} lists {reported} violations and the router's log {logged}")
    return reported


def body():
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if not (flow_home / "Makefile").exists():
        raise FlowError(f"no OpenROAD flow Makefile in {flow_home}")

    # Start from an empty work folder
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)

    # Run the flow
    print(f"{BENCH}: {DESIGN} on {PLATFORM}, output in {WORK.relative_to(ROOT)}", flush=True)
    run_flow(flow_home)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"{BENCH}: flow CPU time {used.ru_utime + used.ru_stime:.0f} s", flush=True)

    # Collect the figures
    check_derate()
    slack, info = read_figures()
    violations = route_violations()
    for corner in CORNERS:
        print(f"{BENCH}: {corner} corner, setup slack {slack[('setup_slack', corner)]:.3f} ns, "
              f"hold slack {slack[('hold_slack', corner)]:.3f} ns")
    print(f"{BENCH}: {info['cells']:.0f} cells of {info['cell_area_um2']:.1f} um2 on a die of "
          f"{info['die_area_um2']:.1f} um2")

    # Print them
    print(f"setup_slack_ns = {min(slack[('setup_slack', corner)] for corner in CORNERS):.4f}")
    print(f"hold_slack_ns = {min(slack[('hold_slack', corner)] for corner in CORNERS):.4f}")
    print(f"route_violations = {violations}")
    print(f"cell_count = {info['cells']:.0f}")
    print(f"die_area_um2 = {info['die_area_um2']:.1f}")
    own = resource.getrusage(resource.RUSAGE_SELF)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_seconds = {own.ru_utime + own.ru_stime + used.ru_utime + used.ru_stime:.1f}")


def main():
    try:
        body()
    except (FlowError, OSError) as error:
        print(f"{BENCH}: failed: {error}", flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
