#!/usr/bin/env python3
"""Ludvane output resistance bench"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from bench import ludvane_bench as lb  # noqa: E402
from measure.resistance import error_pct, pulldown_ohm, pullup_ohm, worst  # noqa: E402

BENCH = "resistance"
FORCED = """Vpadp padp 0 {vdd/2}
Vpadn padn 0 {vdd/2}"""


def forced_points(env, workdir, trimmed, reset, settings):
    """pull-up and pull-down of both pads, pads forced to VDD/2, at the trimmed codes for the given
    settings and, unless reset is None, at the reset codes for the main-only setting"""
    # With D[n] high and D[n-1] low every slice of padp pulls up, whatever the setting. Each DC point
    # starts from the last one, and a change of data or code flips gates and costs gmin stepping, so
    # the settings are swept with the data held, and both code sets share one run.
    states = ([(setting, 1, 0, *trimmed) for setting in settings]
              + [(setting, 0, 1, *trimmed) for setting in reversed(settings)]
              + ([(0, 0, 1, *reset), (0, 1, 0, *reset)] if reset else []))
    rows = lb.sweep_states(env, "Ludvane forced-pad resistance", None, None, FORCED, states,
                           ["v(padp)", "i(vpadp)", "v(padn)", "i(vpadn)"], workdir, "forced", BENCH)

    vdd = float(env["SIGNOFF_VDD"])
    points = {"trimmed": ([], []), "reset": ([], [])}
    for index, ((setting, dn, *_), (vpadp, ipadp, vpadn, ipadn)) in enumerate(zip(states, rows)):
        high, low = ((vpadp, ipadp), (vpadn, ipadn)) if dn else ((vpadn, ipadn), (vpadp, ipadp))
        pullup, pulldown = points["trimmed" if index < 2 * len(settings) else "reset"]
        # a source's current is positive into its + node, which is where a pull-up pushes it
        pullup.append((setting, pullup_ohm(vdd, high[0], high[1])))
        pulldown.append((setting, pulldown_ohm(low[0], -low[1])))
    return points["trimmed"], points["reset"]


def body():
    env = lb.environment(BENCH)
    workdir = Path(env["SIGNOFF_DIR"])

    found = lb.search(env, workdir, BENCH)
    for name in ("code_p", "code_n", "cal_err"):
        print(f"{name} = {found[name]}")
    print(f"vref_error_mv = {found['vref_error_mv']:.3f}")

    # The error at the reset codes is a figure of the plain run. A mismatch sample is judged on the
    # trimmed resistance alone, so it skips those two points and their costly change of code. It also
    # takes the main-only setting alone: every slice drives the same way at every setting, so the plain
    # runs' four settings agree to every printed digit, and each change of setting cost about 330 Newton
    # iterations of 28 ms (a slow_cold sample: 2,132 iterations for every setting, 458 for the first
    # point alone).
    sample = bool(os.environ.get("SIGNOFF_SEED"))
    trimmed = (found["applied_p"], found["applied_n"])
    reset = None if sample else (lb.RESET_CODE, lb.RESET_CODE)
    settings = [0] if sample else list(lb.SETTINGS)
    (pullup, pulldown), (reset_up, reset_down) = forced_points(env, workdir, trimmed, reset, settings)
    for setting, ohm in sorted(pullup):
        print(f"{BENCH}: setting {setting}, pull-up {ohm:.2f} ohm")
        print(f"pullup_ohm = {ohm:.3f}")
    for setting, ohm in sorted(pulldown):
        print(f"{BENCH}: setting {setting}, pull-down {ohm:.2f} ohm")
        print(f"pulldown_ohm = {ohm:.3f}")

    # the reset codes at the main-only setting; the tap setting moves no static level
    if not sample:
        print(f"pretrim_error_pct = {error_pct(worst(ohm for _, ohm in reset_up + reset_down)):.2f}")


if __name__ == "__main__":
    lb.main(BENCH, body)
