#!/usr/bin/env python3
"""Ludvane datasheet plots"""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.pattern import read_bits  # noqa: E402
from measure.wrdata import read_wrdata  # noqa: E402

CORNERS = ["typical", "slow_hot", "slow_cold", "fast_cold"]
UI = 250e-12


def slice_sweep(output):
    """resistance of one slice over the code, both halves, every corner"""
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for corner in CORNERS:
        path = ROOT / "build/records/slice_sweep" / corner / "slice_sweep.txt"
        _, (pullup, pulldown) = read_wrdata(path, 2)
        codes = np.arange(len(pullup))
        line, = axes.plot(codes, pullup, label=f"{corner} pull-up")
        axes.plot(codes, pulldown, linestyle="--", color=line.get_color(), label=f"{corner} pull-down")
    axes.axhline(600, color="black", linewidth=0.8)
    axes.set_xlabel("code")
    axes.set_ylabel("slice resistance (ohm)")
    axes.set_title("One slice, pad forced to VDD/2 (schematic, make slice-sweep)", fontsize=9)
    axes.set_xlim(0, 63)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(output)
    print(f"plots: wrote {output}")


def eye(run_dir, output):
    """far-end eye of the whole circuit, two UI wide"""
    time, (far,) = read_wrdata(run_dir / "far.txt", 1)
    deck = (run_dir / "run.sp").read_text()
    start = float(re.findall(r"^\.param\s+tdata\s*=\s*([0-9.]+)n", deck, re.M)[-1]) * 1e-9
    log = (run_dir / "run.log").read_text() + (run_dir / "post.log").read_text() \
        if (run_dir / "post.log").exists() else (run_dir / "run.log").read_text()
    found = re.search(r"first measured bit at ([0-9.]+) ns, best phase ([0-9.]+) UI", log)
    first = float(found.group(1)) * 1e-9 if found else start + 16 * UI + 1.2e-9
    phase = float(found.group(2)) if found else 0.5
    count = len(read_bits(ROOT / "bench/lib/ludvane_prbs7.spice")) - 16

    # fold so that the best phase sits in the middle of the plot
    offset = first + (phase - 1.0) * UI
    grid = np.linspace(0, 2 * UI, 400)
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for bit in range(count - 2):
        axes.plot(grid * 1e12, 1e3 * np.interp(offset + bit * UI + grid, time, far), color="tab:blue",
                  linewidth=0.4, alpha=0.5)
    axes.set_xlabel("time (ps)")
    axes.set_ylabel("far-end differential (mV)")
    axes.set_title("PRBS7 at 6 dB through the line, typical (extracted core, package, whole bench)",
                   fontsize=9)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output)
    print(f"plots: wrote {output}")


def main():
    parser = argparse.ArgumentParser(description="draw the datasheet's plots from the last runs")
    parser.add_argument("--whole", default="build/signoff/ludvane.sim.whole/spec/whole/typical",
                        help="run folder of the whole circuit")
    parser.add_argument("--plots", nargs="+", choices=["sweep", "eye"], default=["sweep", "eye"],
                        help="which plots to draw")
    options = parser.parse_args()
    if "sweep" in options.plots:
        slice_sweep(ROOT / "doc/slice_sweep.png")
    if "eye" in options.plots:
        eye(ROOT / options.whole, ROOT / "doc/eye_typical.png")


if __name__ == "__main__":
    main()
