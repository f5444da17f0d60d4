#!/usr/bin/env python3
"""Ludvane CPU time of each bench, from signoff's run folders"""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

# a command bench prints its own and its simulations' CPU time; a deck's ngspice prints its analyses'
COMMAND = re.compile(r"^cpu_seconds\s*=\s*([0-9.]+)\s*$", re.M)
DECK = re.compile(r"^Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)\s*$", re.M)


def bench_runs(root):
    """every bench run under root, with its label: spec/BENCH/RUN, or faults/FAULT/run/spec/BENCH/RUN"""
    for log in sorted(root.rglob("*.log.cmd")):
        folder = log.parent
        parts = folder.relative_to(root).parts
        fault = ""
        if parts[:1] == ("faults",) and len(parts) > 3 and parts[2] == "run":
            fault, parts = f"fault {parts[1]}: ", parts[3:]
        if len(parts) == 3 and parts[0] == "spec" and log.name in ("run.log.cmd", "command.log.cmd"):
            yield folder, log.name, fault + parts[1]


def cpu_of(folder, command):
    """the run's CPU seconds, from the last figure that its log holds"""
    log = folder / command.removesuffix(".cmd")
    try:
        text = log.read_text(errors="replace")
    except OSError as error:
        raise ValueError(f"{log} cannot be read ({error.strerror})") from None
    found = (COMMAND if command == "command.log.cmd" else DECK).findall(text)
    if not found:
        raise ValueError(f"{log} holds no CPU time")
    return float(found[-1])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", type=Path, help="signoff's output folders, such as build/signoff/ludvane")
    parser.add_argument("--total", type=float, help="the run's total CPU seconds, for each share")
    args = parser.parse_args()

    seconds = defaultdict(float)
    runs = defaultdict(int)
    missing = []
    for root in args.folders:
        if not root.is_dir():
            print(f"run_times: {root} does not exist", file=sys.stderr)
            return 1
        found = False
        for folder, command, label in bench_runs(root):
            found = True
            key = f"{root.name} {label}"
            runs[key] += 1
            try:
                seconds[key] += cpu_of(folder, command)
            except ValueError as error:
                missing.append(str(error))
        if not found:
            print(f"run_times: {root} holds no bench run", file=sys.stderr)
            return 1

    print("run_times: CPU seconds of each bench's runs, as each run printed them")
    for key in sorted(runs, key=lambda key: -seconds[key]):
        share = f" {100 * seconds[key] / args.total:5.1f}%" if args.total else ""
        print(f"run_times: {seconds[key]:8.0f} s{share}  {runs[key]:4d} runs  {key}")
    total = sum(seconds.values())
    if args.total:
        print(f"run_times: {total:8.0f} s {100 * total / args.total:5.1f}%  in the bench runs; the rest is "
              f"building, tests, layout checks, post scripts and netlist parsing")
    else:
        print(f"run_times: {total:8.0f} s in the bench runs")
    for message in missing:
        print(f"run_times: {message}", file=sys.stderr)
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
