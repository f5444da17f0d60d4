#!/usr/bin/env python3
"""Ludvane taper branch bench: bit 3 or bit 5 set in one half alone

The 32-unit legs hang on a taper branch that runs only while branch_en is high, and branch_en is the
OR of bit 5 of both halves. If it followed one half only, the other half's leg would be on by its code
but deaf to the data. The 8-unit legs each have a chain of their own, gated by their half's bit 3, which
must serve that half alone. Here each half in turn sets bit 3 or bit 5 alone, and its pull-up and
pull-down, pads forced to VDD/2 with the data high and then low, are set against the same code with the
bit set in both halves; the half without the bit is set against both halves without it. A deaf leg
would move a resistance by ohms; the bench prints the largest change.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from bench import ludvane_bench as lb  # noqa: E402
from bench.resistance import FORCED  # noqa: E402
from measure.resistance import pulldown_ohm, pullup_ohm  # noqa: E402

BENCH = "branch"
BASE = 20  # bits 4 and 2, neither 3 nor 5, near the typical codes 20 and 16
BITS = {"bit 3": 8, "bit 5": 32}

# (code_p, code_n) pairs: the base in both halves, each bit in one half alone, and in both
PAIRS = [(BASE, BASE)]
for weight in BITS.values():
    PAIRS += [(BASE + weight, BASE), (BASE, BASE + weight), (BASE + weight, BASE + weight)]


def resistances(env, workdir):
    """pull-up and pull-down of each half at each pad, for every code pair"""
    # D[n] high and D[n-1] low, then the reverse, so that every slice drives one way whatever the setting
    states = [(0, dn, 1 - dn, code_p, code_n) for code_p, code_n in PAIRS for dn in (1, 0)]
    rows = lb.sweep_states(env, "Ludvane taper branch, one half alone", None, None, FORCED, states,
                           ["v(padp)", "i(vpadp)", "v(padn)", "i(vpadn)"], workdir, "branch", BENCH)
    vdd = float(env["SIGNOFF_VDD"])
    found = {}
    for pair_index, pair in enumerate(PAIRS):
        (vp_high, ip_high, vn_high, in_high), (vp_low, ip_low, vn_low, in_low) = rows[2 * pair_index: 2 * pair_index + 2]
        # data high: padp pulls up and padn pulls down; data low: the reverse. A source's current is
        # positive into its + node, which is where a pull-up pushes it.
        up = {"padp": pullup_ohm(vdd, vp_high, ip_high), "padn": pullup_ohm(vdd, vn_low, in_low)}
        down = {"padp": pulldown_ohm(vp_low, -ip_low), "padn": pulldown_ohm(vn_high, -in_high)}
        found[pair] = {"up": up, "down": down}
    return found


def body():
    env = lb.environment(BENCH)
    workdir = Path(env["SIGNOFF_DIR"])
    found = resistances(env, workdir)

    worst = 0.0
    for name, weight in BITS.items():
        both = (BASE + weight, BASE + weight)
        for half, pair in (("pull-up", (BASE + weight, BASE)), ("pull-down", (BASE, BASE + weight))):
            # the half that holds the bit, against the same code in both halves
            key = "up" if half == "pull-up" else "down"
            other = "down" if key == "up" else "up"
            for pad in ("padp", "padn"):
                value, reference = found[pair][key][pad], found[both][key][pad]
                change = value - reference
                worst = max(worst, abs(change))
                print(f"{BENCH}: {name} in the {half} half alone, codes {pair}, {pad}: "
                      f"{half} {value:.4f} ohm against {reference:.4f} ohm with the bit in both ({change:+.5f})")
            # the half without the bit, against both halves at the base code
            for pad in ("padp", "padn"):
                value, reference = found[pair][other][pad], found[(BASE, BASE)][other][pad]
                change = value - reference
                worst = max(worst, abs(change))
                print(f"{BENCH}: {name} in the {half} half alone, codes {pair}, {pad}: other half "
                      f"{value:.4f} ohm against {reference:.4f} ohm at the base code ({change:+.5f})")
    # the codes do move each half: its resistance at padp for the base code and with each bit alone
    print(f"pullup_base_ohm = {found[(BASE, BASE)]['up']['padp']:.4f}")
    print(f"pulldown_base_ohm = {found[(BASE, BASE)]['down']['padp']:.4f}")
    for name, weight in BITS.items():
        label = name.replace(" ", "")
        print(f"pullup_{label}_alone_ohm = {found[(BASE + weight, BASE)]['up']['padp']:.4f}")
        print(f"pulldown_{label}_alone_ohm = {found[(BASE, BASE + weight)]['down']['padp']:.4f}")
    print(f"worst_change_ohm = {worst:.5f}")


if __name__ == "__main__":
    lb.main(BENCH, body)
