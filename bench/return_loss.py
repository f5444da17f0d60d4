#!/usr/bin/env python3
"""Ludvane differential return loss bench"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from bench import ludvane_bench as lb  # noqa: E402
from measure.return_loss import differential_return_loss  # noqa: E402
from measure.wrdata import read_wrdata  # noqa: E402

BENCH = "return_loss"
# the other two states mirror these on the other pad
STATES = {"11": (1, 1), "10": (1, 0)}

# The line and its termination set the pads' bias through 1 mH, which is open above a few MHz,
# and a 1 A test current into each pad in turn gives a column of the impedance matrix.
LOAD = """Lbiasp padp biasp 1m
Lbiasn padn biasn 1m
Xline biasp biasn farp farn ludvane_line
Xterm farp farn ludvane_term
Iacp 0 padp dc 0 ac 0
Iacn 0 padn dc 0 ac 0"""


def body():
    env = lb.environment(BENCH)
    workdir = Path(env["SIGNOFF_DIR"])

    found = lb.trimmed_codes(env, workdir, BENCH)

    # In the transition state (10) every slice drives the same way, whatever the setting, and at the
    # main-only setting the settled state (11) is that same state. Each .ac costs a fresh operating
    # point of the whole top level, so that state is solved once and the settled states of the three
    # de-emphasis settings follow it.
    keys = [(0, "10")] + [(setting, "11") for setting in lb.SETTINGS if setting]
    states = [(setting, *STATES[name]) for setting, name in keys]
    control = []
    for index, (setting, name) in enumerate(keys):
        control.append(f"alter vstate dc = {index}")
        for port, other in (("p", "n"), ("n", "p")):
            control.append(f"alter iac{port} acmag = 1")
            control.append(f"alter iac{other} acmag = 0")
            control.append("ac lin 40 50meg 2g")
            control.append(f"wrdata rl_{setting}_{name}_{port}.txt v(padp) v(padn)")
    deck = lb.top_deck(env, "Ludvane return loss", found["applied_p"], found["applied_n"], LOAD, states,
                       "\n".join(control))
    lb.run(deck, "return_loss", workdir, BENCH)

    for setting, name in keys:
        frequency, (z11, z21) = read_wrdata(workdir / f"rl_{setting}_{name}_p.txt", 2, complex_values=True)
        other, (z12, z22) = read_wrdata(workdir / f"rl_{setting}_{name}_n.txt", 2, complex_values=True)
        if not np.array_equal(frequency, other):
            raise lb.BenchError(f"{BENCH}: the two runs of setting {setting}, state {name} differ in frequency")
        impedance = np.stack([np.stack([z11, z12], axis=-1), np.stack([z21, z22], axis=-1)], axis=-2)
        loss, where = differential_return_loss(frequency, impedance, fmax=2e9)
        print(f"{BENCH}: setting {setting}, state {name}, worst {loss:.2f} dB at {where / 1e9:.3f} GHz")
        print(f"differential_db = {loss:.3f}")


if __name__ == "__main__":
    lb.main(BENCH, body)
