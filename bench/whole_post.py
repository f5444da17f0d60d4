#!/usr/bin/env python3
"""Ludvane whole-circuit eye, pads, supply and run statistics"""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.edges import edge_times  # noqa: E402
from measure.errors import MeasureError  # noqa: E402
from measure.eye import find_start, measure_eye  # noqa: E402
from measure.pattern import read_bits  # noqa: E402
from measure.ripple import common_mode_ripple, supply_droop  # noqa: E402
from measure.wrdata import read_wrdata  # noqa: E402

UI = 250e-12
PREAMBLE = 16
COUNT = 127
# the measured bits leave the source 16 UI after the data start, then cross the buffers, the
# pre-drivers and about 0.8 ns of line
DELAY_RANGE = (0.5e-9, 2.5e-9)
PAD_DELAY_RANGE = (0.0, 1.5e-9)
KIT_DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim", "diodevdd_2kv", "diodevss_2kv")


def read_text(path):
    try:
        return path.read_text()
    except OSError as error:
        raise MeasureError(f"{path}: cannot be read ({error.strerror})") from None


def statements(text):
    """Netlist statements with comments taken out and continuation lines joined."""
    joined = []
    for line in text.splitlines():
        line = re.sub(r"(;|\s\$(\s|$)).*", "", line).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def device_count(run_dir):
    """Kit devices in the simulated netlist, counted through the subcircuit hierarchy.

    Any element whose model is a kit device counts once, whether it is an X or
    an M line, and a merged device with many fingers (ng) is still one device.
    Plain R and C lines, such as extracted wiring capacitance, are not kit
    devices. As in ngspice, the first definition of a subcircuit counts.
    """
    text = read_text(run_dir / "cells.spice") + "\n" + read_text(run_dir / "run.sp")

    # collect the subcircuit bodies and the top level
    bodies, top, current, control = {}, [], None, False
    for line in statements(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".control":
            control = True
        elif keyword == ".endc":
            control = False
        elif control:
            continue
        elif keyword == ".subckt" and len(words) > 1:
            current = words[1].lower()
            body = [] if current not in bodies else None
            bodies.setdefault(current, body)
        elif keyword == ".ends":
            current, body = None, None
        elif not keyword.startswith("."):
            if current is None:
                top.append(line)
            elif body is not None:
                body.append(line)

    memo = {}

    def count(lines, path):
        total = 0
        for line in lines:
            words = [word for word in re.sub(r"\s*=\s*", "=", line).split() if "=" not in word]
            model = words[-1].lower()
            if model in KIT_DEVICES:
                total += 1
            elif model in bodies:
                if model in path:
                    raise MeasureError(f"subcircuit {model} instantiates itself")
                if model not in memo:
                    memo[model] = count(bodies[model], path + (model,))
                total += memo[model]
        return total

    return count(top, ())


def data_start(deck):
    """the deck's data start, from its last definition of tdata"""
    found = re.findall(r"^\.param\s+tdata\s*=\s*([0-9.eE+-]+)(n?)", read_text(deck), re.M | re.I)
    if not found:
        raise MeasureError(f"{deck} defines no tdata")
    value, nano = found[-1]
    return float(value) * (1e-9 if nano else 1.0)


def run_statistics(log):
    text = read_text(log)
    points = re.search(r"Accepted timepoints\s*=\s*(\d+)", text)
    seconds = re.search(r"Transient analysis time\s*=\s*([\d.]+)", text)
    if not points or not seconds:
        raise MeasureError(f"{log} holds no rusage report")
    return int(points.group(1)), float(seconds.group(1))


def pad_figures(run_dir, bits, first):
    """Common-mode ripple, worst rise and fall of either pad and supply droop, in V and s, over the pads' bits."""
    time, (padp, padn) = read_wrdata(run_dir / "pads.txt", 2)
    supply_time, (supply,) = read_wrdata(run_dir / "supply.txt", 1)

    # line the pads up with the measured bits
    start = find_start(time, padp - padn, UI, bits, first + PAD_DELAY_RANGE[0], first + PAD_DELAY_RANGE[1])
    check = measure_eye(time, padp - padn, UI, start, COUNT, bits)
    if check.height_mv <= 0:
        raise MeasureError(f"the pads' eye from {start * 1e9:.3f} ns is closed ({check.height_mv:.1f} mV), "
                           f"so the pads do not follow the bits")
    stop = start + COUNT * UI
    print(f"whole: pads' first measured bit at {start * 1e9:.3f} ns, pads' eye {check.height_mv:.1f} mV")

    # measure over the same bits
    ripple = common_mode_ripple(time, padp, padn, start, stop)
    edges = {name: edge_times(time, pad, UI, start, stop) for name, pad in (("padp", padp), ("padn", padn))}
    for name, result in edges.items():
        print(f"whole: {name} rise {result.rise_s * 1e12:.1f} ps over {result.rises} edges, "
              f"fall {result.fall_s * 1e12:.1f} ps over {result.falls} edges")
    rise = max(result.rise_s for result in edges.values())
    fall = max(result.fall_s for result in edges.values())
    droop = supply_droop(supply_time, supply, start, stop)
    return ripple, rise, fall, droop


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        time, (far,) = read_wrdata(run_dir / "far.txt", 1)
        bits = read_bits(ROOT / "bench/lib/ludvane_prbs7.spice")[PREAMBLE:PREAMBLE + COUNT]
        if len(bits) != COUNT:
            raise MeasureError(f"the stimulus holds {len(bits) + PREAMBLE} bits, too few")
        first = data_start(run_dir / "run.sp") + PREAMBLE * UI
        start = find_start(time, far, UI, bits, first + DELAY_RANGE[0], first + DELAY_RANGE[1])
        eye = measure_eye(time, far, UI, start, COUNT, bits)
        print(f"whole: first measured bit at {start * 1e9:.3f} ns, best phase {eye.phase_ui:.3f} UI")
        ripple, rise, fall, droop = pad_figures(run_dir, bits, first)
        timepoints, seconds = run_statistics(run_dir / "run.log")
        devices = device_count(run_dir)
    except MeasureError as error:
        print(f"whole: {error}", file=sys.stderr)
        return 1
    print(f"eye_height_mv = {eye.height_mv:.2f}")
    print(f"eye_width_ui = {eye.width_ui:.4f}")
    print(f"eye_width_floating_ui = {eye.floating_width_ui:.4f}")
    print(f"cm_ripple_mv = {ripple * 1e3:.2f}")
    print(f"pad_rise_ps = {rise * 1e12:.2f}")
    print(f"pad_fall_ps = {fall * 1e12:.2f}")
    print(f"supply_droop_mv = {droop * 1e3:.2f}")
    print(f"devices = {devices}")
    print(f"accepted_timepoints = {timepoints}")
    print(f"cpu_seconds = {seconds:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
