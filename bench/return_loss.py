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
BLOCK_F = 1e-6

# The line and its termination set the pads' bias through 1 mH, which is open above a few MHz.
# Each pad is a port of an S-parameter analysis, which solves both columns of the impedance matrix
# from one operating point where two .ac runs with a test current each needed two. A port drives its
# pad through its 50 ohm reference at every analysis, so 1 uF keeps it off the pads' bias, and its
# impedance comes off the diagonal.
LOAD = f"""Lbiasp padp biasp 1m
Lbiasn padn biasn 1m
Xline biasp biasn farp farn ludvane_line
Xterm farp farn ludvane_term
Cportp padp portp {BLOCK_F:g}
Vportp portp 0 dc 0 ac 1 portnum 1 z0 50
Cportn padn portn {BLOCK_F:g}
Vportn portn 0 dc 0 ac 1 portnum 2 z0 50"""


def body():
    env = lb.environment(BENCH)
    workdir = Path(env["SIGNOFF_DIR"])

    found = lb.trimmed_codes(env, workdir, BENCH)

    # In the transition state (10) every slice drives the same way, whatever the setting, and at the
    # main-only setting the settled state (11) is that same state. Each analysis costs a fresh
    # operating point of the whole top level, so that state is solved once and the settled states of
    # the three de-emphasis settings follow it.
    keys = [(0, "10")] + [(setting, "11") for setting in lb.SETTINGS if setting]
    states = [(setting, *STATES[name]) for setting, name in keys]
    control = []
    for index, (setting, name) in enumerate(keys):
        control.append(f"alter vstate dc = {index}")
        control.append("sp lin 40 50meg 2g")
        control.append(f"wrdata rl_{setting}_{name}.txt z_1_1 z_2_1 z_1_2 z_2_2")
    deck = lb.top_deck(env, "Ludvane return loss", found["applied_p"], found["applied_n"], LOAD, states,
                       "\n".join(control))
    lb.run(deck, "return_loss", workdir, BENCH)

    for setting, name in keys:
        frequency, (z11, z21, z12, z22) = read_wrdata(workdir / f"rl_{setting}_{name}.txt", 4, complex_values=True)
        # remove the blocking capacitors
        block = 1 / (2j * np.pi * frequency * BLOCK_F)
        impedance = np.stack([np.stack([z11 - block, z12], axis=-1), np.stack([z21, z22 - block], axis=-1)], axis=-2)
        loss, where = differential_return_loss(frequency, impedance, fmax=2e9)
        print(f"{BENCH}: setting {setting}, state {name}, worst {loss:.2f} dB at {where / 1e9:.3f} GHz")
        print(f"differential_db = {loss:.3f}")


if __name__ == "__main__":
    lb.main(BENCH, body)
