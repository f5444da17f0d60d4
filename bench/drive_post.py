#!/usr/bin/env python3
"""Ludvane data path and pre-driver edges and jitter"""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.edges import crossing_jitter, edge_times  # noqa: E402
from measure.errors import MeasureError  # noqa: E402
from measure.wrdata import read_named  # noqa: E402

UI = 250e-12
LEAD_IN = 8e-9
NODES = ("v(xdp.c0)", "v(d_main_p)", "v(xpdp.x)", "v(gp0)")
# One slice's pads swing about VDD/2 into their share of the line, not rail to rail, so they are timed
# between their own levels for information and kept out of the logic nodes' figures.
PADS = ("v(padp)", "v(padn)")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def supply_level(log):
    """The supply in V from the deck's 'supply = ...' line."""
    try:
        text = log.read_text()
    except OSError as error:
        raise MeasureError(f"{log}: cannot be read ({error.strerror})") from None
    found = {float(value) for value in re.findall(rf"^\s*supply\s*=\s*({NUMBER})\s*$", text, re.M)}
    if len(found) != 1:
        raise MeasureError(f"{log} holds {len(found)} supply values, expected one 'supply = ...' line")
    vdd = found.pop()
    if not 0.5 < vdd < 2.0:
        raise MeasureError(f"{log}: supply {vdd:g} V is not a supply of this kit's core devices")
    return vdd


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
    worst_edge, worst_jitter, worst_both = 0.0, 0.0, 0.0
    try:
        vdd = supply_level(run_dir / "run.log")
        time, nodes = read_named(run_dir / "drive.txt")
        missing = [name for name in NODES if name not in nodes]
        if missing:
            raise MeasureError(f"{run_dir / 'drive.txt'} lacks {', '.join(missing)}")
        print(f"drive: {len(nodes)} nodes from {LEAD_IN * 1e9:g} to {time[-1] * 1e9:.2f} ns at {vdd:g} V")

        # judge each node
        for name, voltage in nodes.items():
            pad = name in PADS
            try:
                if pad:
                    edges = edge_times(time, voltage, UI, LEAD_IN, time[-1])
                    inside = time >= LEAD_IN
                    middle = (voltage[inside].min() + voltage[inside].max()) / 2
                else:
                    edges = edge_times(time, voltage, UI, LEAD_IN, time[-1], levels=(0.0, vdd))
                    middle = vdd / 2
                jitter, rising, falling = (crossing_jitter(time, voltage, UI, middle, LEAD_IN, time[-1], kind)
                                            for kind in ("both", "rising", "falling"))
            except MeasureError as error:
                raise MeasureError(f"{name}: {error}") from None
            print(f"drive: {name} rise {edges.rise_s * 1e12:.1f} ps, fall {edges.fall_s * 1e12:.1f} ps "
                  f"over {edges.rises} and {edges.falls} edges, jitter {jitter * 1e12:.1f} ps p-p "
                  f"(rising alone {rising * 1e12:.1f}, falling alone {falling * 1e12:.1f})"
                  + (", a pad between its own levels, not in the figures" if pad else ""))
            # Data-dependent jitter is taken on each edge direction alone. The spread of both together
            # also holds the fixed offset between rising and falling crossings, printed apart.
            if not pad:
                worst_edge = max(worst_edge, edges.rise_s, edges.fall_s)
                worst_jitter = max(worst_jitter, rising, falling)
                worst_both = max(worst_both, jitter)
    except MeasureError as error:
        print(f"drive: {error}", file=sys.stderr)
        return 1
    print(f"edge_ps = {worst_edge * 1e12:.2f}")
    print(f"jitter_ps = {worst_jitter * 1e12:.2f}")
    print(f"jitter_both_ps = {worst_both * 1e12:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
