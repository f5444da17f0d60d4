#!/usr/bin/env python3
"""Ludvane pre-driver power over the codes around the trim

One deck holds nine pre-driver pairs, each the P and N pre-drivers of one main-tap slice pair with
their two slices and the drawn core's wire loads, on one data path under PRBS7 at the 6 dB setting.
Pair k runs both halves at the trimmed codes plus k - 4, so the deck covers the trim's spread. Each
pair has its own pre-driver supply, and the bench prints the worst pair and the spread from the
lowest to the highest, scaled to the twelve pairs of the transmitter.

With --floor every leg gate is driven by an ideal source in place of its pre-driver, through the
pre-driver's own edge time, so the pair's supply carries only the slices' gate charge at each code:
the least that any pre-driver whose disabled legs keep their gates still can spend.
"""

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from bench import ludvane_bench as lb  # noqa: E402

BENCH = "power"
STEPS = range(-4, 5)
PAIRS = 12
LEGS = 7
# PRBS7 period, 127 bits at 250 ps after the 16-bit preamble
TDATA = 2e-9
PERIOD_START = TDATA + 16 * 250e-12
PERIOD_END = PERIOD_START + 127 * 250e-12
# data line to pad at typical, drive bench
POST_DELAY = 320e-12
# the floor's ideal gate edge, 0 to 100%, about the pre-driver's 20 to 80% edge at typical
FLOOR_EDGE = 40e-12


def branch_enable(code_p, code_n):
    """the replica drive's branch_en: bit 5 of either half"""
    return bool(code_p >> 5 & 1 or code_n >> 5 & 1)


def code_nodes(code_p, code_n):
    """the pre-driver's code inputs, high or low, as the replica drive sets them"""
    pullup = ["high" if code_p >> k & 1 else "low" for k in range(6)]
    pulldown = ["low" if code_n >> k & 1 else "high" for k in range(6)]
    return " ".join(pullup + pulldown)


def pair_netlist(index, code_p, code_n, floor):
    """one pre-driver pair, its two slices and their loads, on supply vddl<index>"""
    lines = [f"* pair {index}: codes {code_p} and {code_n}"]
    enable = "high" if branch_enable(code_p, code_n) else "low"
    for side, line in (("p", "d_main_p"), ("n", "d_main_n")):
        up = " ".join(f"g{side}{index}_{k}" for k in range(LEGS))
        down = " ".join(f"h{side}{index}_{k}" for k in range(LEGS))
        if floor:
            lines += floor_gates(index, side, line, code_p, code_n)
        else:
            post = f"d_post_{side}"
            lines.append(f"Xpd{side}{index} {line} {post} 0 {code_nodes(code_p, code_n)} {enable}")
            lines.append(f"+ {up} {down} vddl{index} 0 ludvane_predriver")
        lines.append(f"Xsl{side}{index} slice{side}{index} {up} {down} vdds 0 ludvane_slice")
        lines.append(f"Xwl{side}{index} {up} {down} xsl{side}{index}.drv 0 ludvane_wire_load")
        # the other eight main-tap slices carry the same current, the three post-tap ones come from post_<side>
        lines.append(f"Vsense{side}{index} slice{side}{index} pad{side}{index} 0")
        lines.append(f"Fmain{side}{index} 0 pad{side}{index} Vsense{side}{index} 8")
        lines.append(f"Rpost{side}{index} pad{side}{index} post_{side} 200")
        lines.append(f"Rline{side}{index} pad{side}{index} line_mid 50")
        lines.append(f"Cpad{side}{index} pad{side}{index} 0 300f")
    return lines


def floor_gates(index, side, line, code_p, code_n):
    """ideal leg gates: an enabled leg follows the data line's complement, a disabled one holds off"""
    lines = []
    for k in range(LEGS):
        on_p = k == 0 or code_p >> (k - 1) & 1
        on_n = k == 0 or code_n >> (k - 1) & 1
        for half, on, off in (("g", on_p, "{vdd}"), ("h", on_n, "0")):
            node = f"{half}{side}{index}_{k}"
            if on:
                # a leg gate follows the data line's level, which arrives inverted and is inverted back
                lines.append(f"Bf{node} {node}_i 0 v = {{vdd}}*(v({line}) > {{vdd}}/2 ? 1 : 0)")
                lines.append(f"Rf{node} {node}_i {node}_r 1k")
                lines.append(f"Cf{node} {node}_r 0 {FLOOR_EDGE / 2.2 / 1e3:.4g}")
                # draw the charge that the ideal driver puts on the gate from the pair's own supply
                lines.append(f"Ef{node} {node}_b 0 {node}_r 0 1")
                lines.append(f"Vf{node} {node}_b {node} 0")
                lines.append(f"Bs{node} vddl{index} 0 i = i(Vf{node}) > 0 ? i(Vf{node}) : 0")
            else:
                lines.append(f"Vf{node} {node} 0 {off}")
    return lines


def deck(env, code_p, code_n, floor):
    """nine pairs around the trim on one data path"""
    pairs = []
    for index, step in enumerate(STEPS):
        pairs += pair_netlist(index, code_p + step, code_n + step, floor)
    supplies = "\n".join(f"Vddl{index} vddl{index} 0 {{vdd}}" for index in range(len(STEPS)))
    dummies = []
    for line in ("d_main_p", "d_post_p", "d_main_n", "d_post_n"):
        taken = 0 if floor else len(STEPS)
        dummies += [f"Xmux_{line}_{k} {line} vdd 0 mux_input" for k in range(PAIRS - taken)]
    measures = []
    for index, step in enumerate(STEPS):
        measures.append(f"meas tran pair{index}_current avg i(vddl{index}) from={PERIOD_START:g} to={PERIOD_END:g}")
        measures.append(f"let pair{index}_mw = -1000*supply*pair{index}_current")
        measures.append(f"echo pair_power {code_p + step} {code_n + step} $&pair{index}_mw")
    delayed = " ".join(f"v(d_post_{side})" for side in "pn")
    return f"""Ludvane pre-driver power over the codes around the trim
{lb.includes(env)}
.include {lb.ROOT}/bench/lib/ludvane_prbs7.spice
.include {lb.ROOT}/bench/lib/ludvane_wire_load.spice
.include {lb.ROOT}/bench/lib/ludvane_mux_input.spice
.options reltol=1e-3

Vdd vdd 0 {{vdd}}
Vddd vddd 0 {{vdd}}
Vdds vdds 0 {{vdd}}
{supplies}
Vhigh high 0 {{vdd}}
Vlow low 0 0

* data through the kit buffers that the logic's boundary uses
Xprbs prbs_dn prbs_dn1 vdd 0 ludvane_prbs7 tstart={TDATA:g}
Xbdn dn prbs_dn vdd 0 sg13g2_buf_4
Xbdn1 dn1 prbs_dn1 vdd 0 sg13g2_buf_4
Xdp dn dn1 d_main_p d_post_p d_main_n d_post_n vddd 0 ludvane_datapath

* the three post-tap slices of each side at the 6 dB setting, ideal, 200 ohm from a level that follows
* the post line one pre-driver delay later
* A slice pulls up while its data line is low.
Bpost_p post_p_src 0 v = {{vdd}}*(1 - tanh(20*(v(d_post_p) - {{vdd}}/2)))
Bpost_n post_n_src 0 v = {{vdd}}*(1 - tanh(20*(v(d_post_n) - {{vdd}}/2)))
Rpost_p post_p_src post_p_in 100
Rpost_n post_n_src post_n_in 100
Tpost_p post_p_in 0 post_p_out 0 z0=100 td={POST_DELAY:g}
Tpost_n post_n_in 0 post_n_out 0 z0=100 td={POST_DELAY:g}
Rpost_p_end post_p_out 0 100
Rpost_n_end post_n_out 0 100
Epost_p post_p 0 post_p_out 0 1
Epost_n post_n 0 post_n_out 0 1
Vmid line_mid 0 {{vdd/2}}

{chr(10).join(pairs)}

* mux inputs of the pre-drivers that the deck leaves out, so each line carries twelve
{chr(10).join(dummies)}

.control
set num_threads=1
save {' '.join(f'i(vddl{index})' for index in range(len(STEPS)))} v(padp4) v(padn4) v(d_main_p) {delayed}
tran 5p {PERIOD_END + 0.5e-9:g} 0 20p
rusage accept traniter trantime
let supply = @vdd[dc]
{chr(10).join(measures)}
* report the analyses' CPU time
rusage time
.endc
.end
"""


def body(floor):
    env = lb.environment(BENCH)
    workdir = Path(env["SIGNOFF_DIR"])
    found = lb.trimmed_codes(env, workdir, BENCH)
    code_p, code_n = found["applied_p"], found["applied_n"]
    if code_p + min(STEPS) < 0 or code_n + min(STEPS) < 0 or max(code_p, code_n) + max(STEPS) > 63:
        raise lb.BenchError(f"{BENCH}: codes {code_p} and {code_n} leave no room for {len(STEPS)} steps")
    name = "power_floor" if floor else "power"
    text = lb.run(deck(env, code_p, code_n, floor), name, workdir, BENCH)
    rows = re.findall(r"^pair_power (\d+) (\d+) (\S+)", text, re.M)
    if len(rows) != len(STEPS):
        raise lb.BenchError(f"{BENCH}: {name} printed {len(rows)} pair powers for {len(STEPS)} pairs")
    powers = {}
    for pullup, pulldown, value in rows:
        powers[(int(pullup), int(pulldown))] = float(value)
        print(f"{BENCH}: codes {pullup} and {pulldown}: pair {float(value):.4f} mW", flush=True)
    worst = max(powers.values())
    spread = worst - min(powers.values())
    prefix = "floor_" if floor else ""
    print(f"{prefix}pair_worst_mw = {worst:.4f}")
    print(f"{prefix}pair_spread_mw = {spread:.4f}")
    print(f"{prefix}twelve_pair_spread_mw = {PAIRS * spread:.4f}")


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--floor", action="store_true", help="ideal gate drivers in place of the pre-drivers")
    arguments = parser.parse_args()
    lb.main(BENCH, lambda: body(arguments.floor))
