#!/usr/bin/env python3
"""Ludvane pad levels bench"""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from bench import ludvane_bench as lb  # noqa: E402

BENCH = "levels"
STATES = {"11": (1, 1), "10": (1, 0), "01": (0, 1), "00": (0, 0)}


def settled_levels(env, workdir, code_p, code_n):
    """differential pad voltage of every setting and data state, driving the line into its termination"""
    # Each DC point starts from the last, and a data change flips gates and can cost gmin stepping, so
    # the states run in Gray order, one data bit changing at a time.
    order = ["11", "10", "00", "01"]
    keys = [(setting, name) for setting in lb.SETTINGS for name in (order if setting % 2 == 0 else order[::-1])]
    states = [(setting, *STATES[name]) for setting, name in keys]
    rows = lb.sweep_states(env, "Ludvane settled pad levels", code_p, code_n, lb.LINE, states,
                           ["v(padp)", "v(padn)"], workdir, "levels", BENCH)
    return {key: padp - padn for key, (padp, padn) in zip(keys, rows)}


def deemphasis_db(levels, setting, polarity):
    """transition bit over settled bit, for a rising (polarity 1) or falling (0) data bit"""
    if polarity:
        transition, settled = levels[(setting, "10")], levels[(setting, "11")]
    else:
        transition, settled = levels[(setting, "01")], levels[(setting, "00")]
    if transition * settled <= 0 or abs(settled) > abs(transition) * 1.001:
        raise lb.BenchError(f"{BENCH}: setting {setting} has a settled level {settled:.4f} V "
                            f"against a transition level {transition:.4f} V")
    return 20 * math.log10(transition / settled)


def body():
    env = lb.environment(BENCH)
    workdir = Path(env["SIGNOFF_DIR"])

    found = lb.trimmed_codes(env, workdir, BENCH)

    levels = settled_levels(env, workdir, found["applied_p"], found["applied_n"])
    swing = 1000 * (levels[(0, "11")] - levels[(0, "00")])
    print(f"{BENCH}: main-only levels {levels[(0, '11')]:.4f} V and {levels[(0, '00')]:.4f} V")
    print(f"swing_mvppd = {swing:.1f}")
    for setting in lb.SETTINGS:
        for polarity in (1, 0):
            measured = deemphasis_db(levels, setting, polarity)
            print(f"{BENCH}: setting {setting}, {'rising' if polarity else 'falling'} bit, {measured:.3f} dB "
                  f"against {lb.NOMINAL_DB[setting]:.3f} dB")
            print(f"deemphasis_error_db = {measured - lb.NOMINAL_DB[setting]:.4f}")


if __name__ == "__main__":
    lb.main(BENCH, body)
