#!/usr/bin/env python3
"""Ludvane run time of each bench, from signoff's run folders"""

import argparse
import sys
from collections import defaultdict
from pathlib import Path


def run_folders(root):
    """every folder that holds a tool's command line (*.log.cmd), with the label of its bench or check"""
    for folder in sorted({path.parent for path in root.rglob("*.log.cmd")}):
        parts = folder.relative_to(root).parts
        fault = ""
        if parts[:1] == ("faults",) and len(parts) > 1:
            fault, parts = f"fault {parts[1]}: ", parts[3:] if parts[2:3] == ("run",) else parts[2:]
        if parts[:1] == ("spec",) and len(parts) > 1:
            label = parts[1]
        else:
            label = parts[0] if parts else "fault set-up"
        yield folder, fault + label


def span(folder):
    """seconds from the first file written in the folder to the last"""
    times = [path.stat().st_mtime for path in folder.iterdir() if path.is_file()]
    if not times:
        raise ValueError(f"{folder} holds no files")
    return max(times) - min(times)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", type=Path, help="signoff's output folders, such as build/signoff/ludvane")
    parser.add_argument("--total", type=float, help="the run's total CPU seconds, for each share")
    args = parser.parse_args()

    seconds = defaultdict(float)
    runs = defaultdict(int)
    for root in args.folders:
        if not root.is_dir():
            print(f"run_times: {root} does not exist", file=sys.stderr)
            return 1
        name = root.name
        found = False
        for folder, label in run_folders(root):
            found = True
            seconds[f"{name} {label}"] += span(folder)
            runs[f"{name} {label}"] += 1
        if not found:
            print(f"run_times: {root} holds no run folder", file=sys.stderr)
            return 1

    # Each run is one thread, so its wall time is its CPU time on a machine with a core for every run.
    print("run_times: seconds of each bench's runs, first file to last in each run folder")
    for label, value in sorted(seconds.items(), key=lambda item: -item[1]):
        share = f" {100 * value / args.total:5.1f}%" if args.total else ""
        print(f"run_times: {value:8.0f} s{share}  {runs[label]:4d} runs  {label}")
    total = sum(seconds.values())
    share = f" {100 * total / args.total:5.1f}%" if args.total else ""
    print(f"run_times: {total:8.0f} s{share}  in all run folders")
    return 0


if __name__ == "__main__":
    sys.exit(main())
