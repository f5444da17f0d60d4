#!/usr/bin/env python3
"""Ludvane Verilog-A model bench"""

import argparse
import re
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bench import ludvane_bench as lb  # noqa: E402
from bench.whole_post import COUNT, DELAY_RANGE, PREAMBLE, UI, data_start  # noqa: E402
from measure.edges import edge_times  # noqa: E402
from measure.errors import MeasureError  # noqa: E402
from measure.eye import find_start, measure_eye  # noqa: E402
from measure.pattern import PREAMBLE_BITS, prbs7, read_bits  # noqa: E402
from measure import slice_fit as fit  # noqa: E402
from measure.wrdata import read_wrdata  # noqa: E402
from tools.gen_stimulus import netlist as stimulus_netlist  # noqa: E402

BENCH = "model"
CODES = fit.CODES
IV_STEPS = 40
IV_CODES = (0, 63)
POLES = [10e-12, 20e-12, 35e-12, 50e-12, 65e-12, 80e-12, 100e-12, 130e-12, 160e-12]
CAP_FREQUENCY = 2e9
# the edge deck's data: D[n] high from 0.8 to 2.3 ns and D[n-1] one UI later; the pad settles by
# 3.8 ns with the slowest data path
EDGE_STOP = 3.8e-9
# the eye deck's data start (the whole bench starts later only because it calibrates first), and its run past
# the last bit, long enough for the latest start that the eye search tries
EYE_TDATA = 5e-9
EYE_TAIL = DELAY_RANGE[1] + 2 * UI
# largest step of the model's transients: 5 ps moved the eye by 1%, 2 ps and 1 ps agree within 0.1%
MODEL_STEP = 2e-12


def includes(env, *files):
    lines = [f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}",
             f".include {env['PDK_ROOT']}/{lb.STDCELLS}", f".include {ROOT}/bench/lib/ludvane_pad.spice"]
    lines += [f".include {ROOT}/{name}" for name in files]
    return "\n".join(lines)


def code_bit(k):
    """bit k of the code held in v(code), as 0 or 1"""
    return f"(floor((v(code)+0.5)/{2 ** k}) - 2*floor((v(code)+0.5)/{2 ** (k + 1)}))"


def slice_deck(env):
    vdd = float(env["SIGNOFF_VDD"])
    slice_gates = " ".join(f"gp{k}" for k in range(7)) + " " + " ".join(f"gn{k}" for k in range(7))
    replica_gates = " ".join(f"rp{k}" for k in range(7)) + " " + " ".join(f"rn{k}" for k in range(7))
    codes = " ".join(f"cp{k}" for k in range(6)) + " " + " ".join(f"cnb{k}" for k in range(6))

    # code inputs of the pre-driver, and the replica's leg gates as the replica drive sets them
    sources = [f"Brp0 rp0 0 v = {vdd:g}*(1 - v(up))", f"Brn0 rn0 0 v = {vdd:g}*(1 - v(up))"]
    for k in range(6):
        sources += [f"Bcp{k} cp{k} 0 v = {vdd:g}*{code_bit(k)}", f"Bcnb{k} cnb{k} 0 v = {vdd:g}*(1 - {code_bit(k)})",
                    f"Brp{k + 1} rp{k + 1} 0 v = {vdd:g}*(1 - v(up)*{code_bit(k)})",
                    f"Brn{k + 1} rn{k + 1} 0 v = {vdd:g}*(1 - v(up))*{code_bit(k)}"]
    iv = []
    for up, name in ((1, "pullup"), (0, "pulldown")):
        for code in IV_CODES:
            iv += [f"alter vup dc = {up}", f"alter vcode dc = {code}",
                   f"dc vpad 0 {vdd:g} {vdd / IV_STEPS:g}",
                   f"wrdata model_iv_{name}_{code}.txt i(vpad) v(xslice.drv)"]
    iv = "\n".join(iv)
    return f"""Ludvane model characterisation: slice and replica halves
{includes(env)}
.options num_threads=1 method=gear reltol=1e-4

* pad, zq and mid forced to VDD/2
Vdd vdd 0 {{vdd}}
Vpad pad 0 {{vdd/2}}
Vzq zq 0 {{vdd/2}}
Vmid mid 0 {{vdd/2}}

* code in v(code); v(up) 1 turns the pull-ups on, 0 the pull-downs
Vcode code 0 0
Vup up 0 1
{chr(10).join(sources)}

* one slice under its pre-driver on the main tap, data held; D[n] high reaches it as d_main low
* The branch of the 32-unit legs stays enabled, as it is whenever a code sets that leg.
Bdata d_main 0 v = {vdd:g}*(1 - v(up))
Xpd d_main 0 0 {codes} vdd {slice_gates} vdd 0 ludvane_predriver
Xslice pad {slice_gates} vdd 0 ludvane_slice

* the replica
Xrep zq mid {replica_gates} vdd 0 ludvane_replica

.control
set num_threads=1

* sweep every code of the pull-ups, then of the pull-downs
alter vup dc = 1
dc vcode 0 {CODES - 1} 1
wrdata model_sweep_pullup.txt i(vpad) v(xslice.drv) i(vzq) i(vmid)
alter vup dc = 0
dc vcode 0 {CODES - 1} 1
wrdata model_sweep_pulldown.txt i(vpad) v(xslice.drv) i(vmid)

* pad from rail to rail at the end codes of each half
{iv}
.endc
.end
"""


def characterise(env, workdir, bench=BENCH):
    """transistor sweeps of the slice and the replica; currents positive out of the pull-up and into the pull-down"""
    lb.run(slice_deck(env), "model_slice", workdir, bench)
    vdd = float(env["SIGNOFF_VDD"])
    found = {}
    code, (pad_up, drive_up, zq, copy) = read_wrdata(workdir / "model_sweep_pullup.txt", 4)
    code_down, (pad_down, drive_down, pulldown) = read_wrdata(workdir / "model_sweep_pulldown.txt", 3)
    for scale in (code, code_down):
        if not np.allclose(scale, np.arange(CODES)):
            raise lb.BenchError(f"{bench}: a code sweep gave {len(scale)} points, not codes 0 to {CODES - 1}")
    found["r_series"] = fit.series_resistance(np.full(2 * CODES, vdd / 2), np.concatenate([drive_up, drive_down]),
                                              np.concatenate([pad_up, pad_down]))
    found["slice_pullup"], found["slice_pulldown"] = pad_up, -pad_down
    found["zq"], found["copy"], found["replica_pulldown"] = zq, copy, -pulldown
    found["legs_pullup_v"], found["legs_pulldown_v"] = vdd - drive_up, drive_down
    for name in ("pullup", "pulldown"):
        for iv_code in IV_CODES:
            pad, (current, drive) = read_wrdata(workdir / f"model_iv_{name}_{iv_code}.txt", 2)
            if pad.size != IV_STEPS + 1:
                raise lb.BenchError(f"{bench}: the {name} I-V at code {iv_code} has {pad.size} points")
            legs = vdd - drive if name == "pullup" else drive
            found[f"iv_{name}_{iv_code}"] = (pad, legs, current if name == "pullup" else -current)
    return found


def fit_slice(found, vdd):
    """the model's leg parameters from the sweeps, with the fit's errors"""
    r_series = found["r_series"]
    parameters = {"r_series": r_series}
    report = {}
    for name, kind in (("pullup", "p"), ("pulldown", "n")):
        curves = [found[f"iv_{name}_{code}"][1:] for code in IV_CODES]
        knee = fit.fit_knee(curves, vdd / 2)
        slice_current = found[f"slice_{name}"]
        replica_current = found["zq" if name == "pullup" else "replica_pulldown"]
        legs = fit.fit_legs([(fit.leg_conductance(slice_current, vdd / 2, r_series, knee.knee_v), 1),
                             (fit.leg_conductance(replica_current, vdd / 2, r_series, knee.knee_v), 0)])
        parameters[f"g0_{kind}"], parameters[f"glsb_{kind}"], parameters[f"vk_{kind}"] = legs.g0, legs.glsb, knee.knee_v

        # resistance at VDD/2 of every code, model against transistors
        errors = []
        for current, half in ((slice_current, 1), (replica_current, 0)):
            conductance = legs.g0 + (np.arange(CODES) + 0.5 * half) * legs.glsb
            model = (vdd / 2) / fit.series_current(vdd / 2, r_series, conductance, knee.knee_v)
            errors.append(fit.sweep_errors((vdd / 2) / current, model))
        worst = max((error for error, _ in errors), key=abs)
        rms = float(np.sqrt(np.mean([rms ** 2 for _, rms in errors])))

        # the transistor sweep's own steps, legs' current over their voltage
        step = fit.smallest_step(slice_current / found[f"legs_{name}_v"])
        report[name] = {"knee_error_pct": knee.worst_error_pct, "worst_pct": worst, "rms_pct": rms, "step": step}
    return parameters, report


def trimmed_codes(found, vdd):
    """the search's codes from the transistor sweeps of the replica halves"""
    code_p, code_n = fit.trim_codes((vdd / 2) / found["zq"], (vdd / 2) / found["copy"],
                                    (vdd / 2) / found["replica_pulldown"])
    if not (0 < code_p < CODES - 1 and 0 < code_n < CODES - 1):
        raise lb.BenchError(f"{BENCH}: the search on the sweeps ends at code {code_p} and {code_n}, "
                            f"at or beyond an end of the range")
    return code_p, code_n


def code_sources(code_p, code_n, vdd):
    """applied code lines, and the branch enable that the replica drive derives from them"""
    lines = []
    for k in range(6):
        lines.append(f"Vcp{k} cp{k} 0 {vdd if code_p >> k & 1 else 0:g}")
        lines.append(f"Vcnb{k} cnb{k} 0 {0 if code_n >> k & 1 else vdd:g}")
    branch = any(code >> 5 & 1 for code in (code_p, code_n))
    lines.append(f"Vbranch branch_en 0 {vdd if branch else 0:g}")
    return "\n".join(lines)


def pad_deck(env, code_p, code_n):
    """the drawn core's pad admittance at the trimmed codes, pulling up and then down"""
    vdd = float(env["SIGNOFF_VDD"])
    sources = []
    for k in range(7):
        on = k == 0 or code_p >> (k - 1) & 1
        sources.append(f"Vgp{k} gp{k} 0 dc {{up > 0.5 ? 0 : vdd}}" if on else f"Vgp{k} gp{k} 0 dc {{vdd}}")
        on = k == 0 or code_n >> (k - 1) & 1
        sources.append(f"Vgn{k} gn{k} 0 dc {{up > 0.5 ? 0 : vdd}}" if on else f"Vgn{k} gn{k} 0 dc 0")
    gates = " ".join(f"gp{k}" for k in range(7)) + " " + " ".join(f"gn{k}" for k in range(7))
    slices = "\n".join(f"+ {gates}" for _ in range(12))
    return f"""Ludvane model characterisation: core pad capacitance
{includes(env)}
.options num_threads=1 reltol=1e-4
.param up=1

Vdd vdd 0 {{vdd}}

* every slice's legs held as the pre-drivers leave them at the trimmed codes
{chr(10).join(sources)}

* pad at its settled level into the line
Vpad pad 0 dc {{up > 0.5 ? 0.75*vdd : 0.25*vdd}} ac 1

* replica off, its nodes grounded as on the padn side
Xcore vdd 0 pad 0 0
{slices}
+ vdd vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 0 ludvane_core

.control
set num_threads=1
foreach state 1 0
  alterparam up = $state
  reset
  ac lin 1 {CAP_FREQUENCY:g} {CAP_FREQUENCY:g}
  let pad_cap = imag(-i(vpad))/(2*pi*{CAP_FREQUENCY:g})
  echo "pad_cap $state $&pad_cap"
end
.endc
.end
"""


def pad_capacitance(env, workdir, code_p, code_n):
    """the pad capacitance in F pulling up and pulling down"""
    text = lb.run(pad_deck(env, code_p, code_n), "model_pad", workdir, BENCH)
    found = dict(re.findall(r"^pad_cap ([01]) (\S+)", text, re.M))
    if set(found) != {"0", "1"}:
        raise lb.BenchError(f"{BENCH}: the pad capacitance was read in {len(found)} of 2 states")
    up, down = float(found["1"]), float(found["0"])
    if not all(0 < value < 2e-12 for value in (up, down)):
        raise lb.BenchError(f"{BENCH}: pad capacitance of {up:.4g} F and {down:.4g} F is not plausible")
    return up, down


def edge_stimulus(vdd):
    """D[n] and D[n-1] through the same source and kit buffers as the whole bench"""
    return f"""Vdn dn_drive 0 pwl(0 0 0.8n 0 0.83n {vdd:g} 2.3n {vdd:g} 2.33n 0)
Vdn1 dn1_drive 0 pwl(0 0 1.05n 0 1.08n {vdd:g} 2.55n {vdd:g} 2.58n 0)
Rdn dn_drive dn_src 50
Rdn1 dn1_drive dn1_src 50
Xbdn dn dn_src vdd 0 sg13g2_buf_4
Xbdn1 dn1 dn1_src vdd 0 sg13g2_buf_4"""


def edge_deck(env, code_p, code_n):
    """one side at the trimmed codes, main tap only, into the pad load and the line's 50 ohm"""
    vdd = float(env["SIGNOFF_VDD"])
    codes = " ".join(f"cp{k}" for k in range(6)) + " " + " ".join(f"cnb{k}" for k in range(6))
    return f"""Ludvane model characterisation: pad edge of one side
{includes(env, "spice/ludvane_side.spice")}
.options num_threads=1 method=gear reltol=1e-4 klu rshunt=1e12

Vdd vdd 0 {{vdd}}
{edge_stimulus(vdd)}

* The data path's padn outputs are left without their twelve pre-drivers, which moves the padp
* path's edges by little.
Xdp dn dn1 d_main d_post d_main_n d_post_n vdd 0 ludvane_datapath
{code_sources(code_p, code_n, vdd)}

* replica held off as on the padn side
Xside pad 0 0 d_main d_post 0 0 0 {codes} branch_en
+ vdd vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 0 vdd 0 ludvane_side

Xpad pad vdd 0 ludvane_pad
Vline line 0 {{vdd/2}}
Rline pad line 50

.control
set num_threads=1
tran 1p {EDGE_STOP:g} 0 5p
rusage accept traniter trantime
wrdata model_edge.txt v(pad)
.endc
.end
"""


def model_card(parameters, setting, code_p, code_n, tau=None):
    values = dict(parameters, setting=setting, code_p=code_p, code_n=code_n)
    if tau is not None:
        values["tau"] = tau
    words = " ".join(f"{name}={value}" if isinstance(value, (int, str)) else f"{name}={value:.6g}"
                      for name, value in values.items())
    return f".model ludvane_tx_fitted ludvane_tx {words}"


def pole_deck(env, parameters, code_p, code_n):
    """the model with each pole of the grid, same stimulus and load as the edge deck"""
    vdd = float(env["SIGNOFF_VDD"])
    runs = []
    for index, tau in enumerate(POLES):
        runs += [f"alterparam pole = {tau:g}", "reset", f"tran 1p {EDGE_STOP:g} 0 {MODEL_STEP:g}",
                 f"wrdata model_pole_{index}.txt v(padp) v(padn)"]
    return f"""Ludvane model pad edge against its pole
{includes(env)}
.options num_threads=1 method=gear reltol=1e-4
.param pole = {POLES[0]:g}

Vdd vdd 0 {{vdd}}
{edge_stimulus(vdd)}

{model_card(parameters, 0, code_p, code_n, "{pole}")}
Ntx padp padn dn dn1 vdd 0 ludvane_tx_fitted

Xppad padp vdd 0 ludvane_pad
Xnpad padn vdd 0 ludvane_pad
Vline line 0 {{vdd/2}}
Rlinep padp line 50
Rlinen padn line 50

.control
set num_threads=1
{chr(10).join(runs)}
.endc
.end
"""


def mean_edge(path, vectors=1):
    """mean of the 20 to 80% rise and fall of the first vector of a wrdata file, in s"""
    time, values = read_wrdata(path, vectors)
    result = edge_times(time, values[0], UI, 0.1e-9, EDGE_STOP - 0.1e-9)
    return (result.rise_s + result.fall_s) / 2, result


def fit_pole(env, workdir, parameters, code_p, code_n):
    lb.run(edge_deck(env, code_p, code_n), "model_edge", workdir, BENCH)
    target, transistor = mean_edge(workdir / "model_edge.txt")
    print(f"{BENCH}: transistor pad edge into the pad load and 50 ohm, rise {transistor.rise_s * 1e12:.1f} ps, "
          f"fall {transistor.fall_s * 1e12:.1f} ps")
    lb.run(pole_deck(env, parameters, code_p, code_n), "model_pole", workdir, BENCH)
    edges = [mean_edge(workdir / f"model_pole_{index}.txt", 2)[0] for index in range(len(POLES))]
    return fit.match_pole(POLES, edges, target)


def stimulus(workdir, periods):
    """the bench stimulus, or the same edges over more PRBS7 periods"""
    if periods == 1:
        return ROOT / "bench/lib/ludvane_prbs7.spice"
    bits = [1 - i % 2 for i in range(PREAMBLE_BITS)] + prbs7() * periods
    path = workdir / "model_prbs7.spice"
    path.write_text(stimulus_netlist(bits).replace("one PRBS7 period", f"{periods} PRBS7 periods"))
    return path


def eye_deck(env, parameters, setting, code_p, code_n, pattern, bits):
    stop = EYE_TDATA + bits * UI + EYE_TAIL
    return f"""Ludvane model eye through the line
{includes(env, "bench/lib/ludvane_line.spice", "bench/lib/ludvane_term.spice")}
.include {pattern}
.options num_threads=1 method=gear reltol=1e-4
.param tdata = {EYE_TDATA * 1e9:g}n

Vdd vdd 0 {{vdd}}

* data
Xprbs prbs_dn prbs_dn1 vdd 0 ludvane_prbs7 tstart={{tdata}}
Xbdn dn prbs_dn vdd 0 sg13g2_buf_4
Xbdn1 dn1 prbs_dn1 vdd 0 sg13g2_buf_4

* model of both sides
{model_card(parameters, setting, code_p, code_n)}
Ntx padp padn dn dn1 vdd 0 ludvane_tx_fitted

* pads, line and termination
Xppad padp vdd 0 ludvane_pad
Xnpad padn vdd 0 ludvane_pad
Xline padp padn farp farn ludvane_line
Xterm farp farn ludvane_term

.control
set num_threads=1
save v(farp) v(farn)
tran 1p {stop * 1e9:.4g}n 0 {MODEL_STEP:g}
rusage accept traniter trantime
let far = v(farp) - v(farn)
wrdata model_far.txt far
.endc
.end
"""


def model_eye(env, workdir, parameters, setting, code_p, code_n, periods):
    """the model's eye at the far end, measured as the whole bench measures its own"""
    pattern = stimulus(workdir, periods)
    bits = read_bits(pattern)
    count = len(bits) - PREAMBLE
    if count != COUNT * periods:
        raise lb.BenchError(f"{BENCH}: the stimulus holds {len(bits)} bits, not {PREAMBLE} and {periods} periods")
    text = eye_deck(env, parameters, setting, code_p, code_n, pattern, len(bits))
    log = lb.run(text, "model_eye", workdir, BENCH)
    points = re.search(r"Accepted timepoints\s*=\s*(\d+)", log)
    if not points:
        raise lb.BenchError(f"{BENCH}: the eye run printed no rusage report")
    time, (far,) = read_wrdata(workdir / "model_far.txt", 1)
    first = data_start(workdir / "model_eye.sp") + PREAMBLE * UI
    measured = bits[PREAMBLE:]
    start = find_start(time, far, UI, measured, first + DELAY_RANGE[0], first + DELAY_RANGE[1])
    eye = measure_eye(time, far, UI, start, count, measured)
    return eye, start - first, int(points.group(1))


def half_sweep_deck(env, parameters):
    """the model's replica halves over every code, node at VDD/2, with and without the half unit"""
    vdd = float(env["SIGNOFF_VDD"])
    bits = [f"Bb{k} b{k} 0 v = {vdd:g}*{code_bit(k)}" for k in range(6)]
    leg_words = " ".join(f"{name}={value:.6g}" for name, value in parameters.items() if name in
                         ("r_series", "g0_p", "glsb_p", "vk_p", "g0_n", "glsb_n", "vk_n"))
    halves = []
    for name, pull_up, half, rail in (("up_half", 1, 1, "vdd"), ("up_bare", 1, 0, "vdd"),
                                      ("down_half", 0, 1, "0"), ("down_bare", 0, 0, "0")):
        halves += [f".model half_{name} ludvane_half pull_up={pull_up} half={half} {leg_words}",
                   f"V{name} {name} 0 {{vdd/2}}",
                   f"N{name} {name} {rail} vdd b5 b4 b3 b2 b1 b0 vdd 0 half_{name}"]
    return f"""Ludvane model replica halves over the code
{includes(env)}
.options num_threads=1 reltol=1e-4

Vdd vdd 0 {{vdd}}
Vcode code 0 0
{chr(10).join(bits)}
{chr(10).join(halves)}

.control
set num_threads=1
dc vcode 0 {CODES - 1} 1
wrdata model_halves.txt i(vup_half) i(vup_bare) i(vdown_half) i(vdown_bare)
.endc
.end
"""


def half_sweep(env, workdir, parameters, found):
    """worst and RMS error of the Verilog-A halves against the transistor sweeps, for each half"""
    vdd = float(env["SIGNOFF_VDD"])
    lb.run(half_sweep_deck(env, parameters), "model_halves", workdir, BENCH)
    code, (up_half, up_bare, down_half, down_bare) = read_wrdata(workdir / "model_halves.txt", 4)
    if not np.allclose(code, np.arange(CODES)):
        raise lb.BenchError(f"{BENCH}: the model's half sweep gave {len(code)} points")
    results = {}
    # a source's current is positive into its + node: out of the pull-up, negative into the pull-down
    for name, pairs in (("pullup", ((found["slice_pullup"], up_half), (found["zq"], up_bare))),
                        ("pulldown", ((found["slice_pulldown"], -down_half), (found["replica_pulldown"], -down_bare)))):
        errors = [fit.sweep_errors((vdd / 2) / transistor, (vdd / 2) / model) for transistor, model in pairs]
        worst = max((error for error, _ in errors), key=abs)
        results[name] = (worst, float(np.sqrt(np.mean([rms ** 2 for _, rms in errors]))))
    return results


def print_parameters(fitted):
    print(f"{BENCH}: model's fitted parameters: R_s {fitted['r_series']:.2f} ohm; PMOS G0 {fitted['g0_p'] * 1e3:.4f} mS, "
          f"G_lsb {fitted['glsb_p'] * 1e6:.2f} uS, knee {fitted['vk_p']:.4f} V; NMOS G0 {fitted['g0_n'] * 1e3:.4f} mS, "
          f"G_lsb {fitted['glsb_n'] * 1e6:.2f} uS, knee {fitted['vk_n']:.4f} V; pole {fitted['tau'] * 1e12:.2f} ps; "
          f"pad {fitted['c_pad'] * 1e15:.1f} fF")
    print(f"r_series_ohm = {fitted['r_series']:.3f}")
    print(f"g0_p_ms = {fitted['g0_p'] * 1e3:.5f}")
    print(f"glsb_p_us = {fitted['glsb_p'] * 1e6:.4f}")
    print(f"vk_p_v = {fitted['vk_p']:.5f}")
    print(f"g0_n_ms = {fitted['g0_n'] * 1e3:.5f}")
    print(f"glsb_n_us = {fitted['glsb_n'] * 1e6:.4f}")
    print(f"vk_n_v = {fitted['vk_n']:.5f}")
    print(f"tau_ps = {fitted['tau'] * 1e12:.3f}")
    print(f"c_pad_ff = {fitted['c_pad'] * 1e15:.2f}")


def write_parameters(workdir, parameters, code_p, code_n):
    """the fitted parameters in the model's own units, for the record of each corner"""
    lines = [f"{name} = {value:.6g}" for name, value in parameters.items()]
    lines += [f"code_p = {code_p}", f"code_n = {code_n}"]
    (workdir / "model_parameters.txt").write_text("\n".join(lines) + "\n")


def body(options):
    env = lb.environment(BENCH)
    workdir = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])

    # transistor sweeps and the leg fit
    found = characterise(env, workdir)
    parameters, report = fit_slice(found, vdd)
    for name, result in report.items():
        print(f"{BENCH}: model fit of the {name} over codes 0 to 63 at VDD/2, slice and replica: worst "
              f"{result['worst_pct']:+.3f}%, RMS {result['rms_pct']:.3f}%; knee fit of the I-V within "
              f"{result['knee_error_pct']:.2f}% up to VDD/2 across the legs")
    for name, result in report.items():
        print(f"{BENCH}: transistor sweep of the slice {name}, smallest step {result['step']:.3f} of the mean step")
    print(f"pullup_step_min = {report['pullup']['step']:.4f}")
    print(f"pulldown_step_min = {report['pulldown']['step']:.4f}")
    print(f"sweep_fit_error_pct = {max(abs(result['worst_pct']) for result in report.values()):.4f}")
    print(f"sweep_fit_rms_pct = {max(result['rms_pct'] for result in report.values()):.4f}")

    # the search on the transistor sweeps
    code_p, code_n = trimmed_codes(found, vdd)
    print(f"{BENCH}: codes that the search reaches on the transistor sweeps, PMOS {code_p}, NMOS {code_n}")
    print(f"code_p = {code_p}")
    print(f"code_n = {code_n}")

    # the legs' voltage dependence in the model at the trimmed codes
    for name, kind, code in (("pull-up", "p", code_p), ("pull-down", "n", code_n)):
        g = parameters[f"g0_{kind}"] + (code + 0.5) * parameters[f"glsb_{kind}"]
        knee = parameters[f"vk_{kind}"]
        large = 0.1 / fit.triode(0.1, g, knee)
        slope = (fit.triode(vdd / 2 + 1e-4, g, knee) - fit.triode(vdd / 2 - 1e-4, g, knee)) / 2e-4
        print(f"{BENCH}: model's {name} legs at code {code}: {large:.1f} ohm large-signal at 0.1 V, "
              f"{1 / slope:.4g} ohm incremental at VDD/2")

    # pad capacitance of the drawn core, then the pole against the transistor edge
    up, down = pad_capacitance(env, workdir, code_p, code_n)
    parameters["c_pad"] = (up + down) / 2
    print(f"{BENCH}: drawn core's pad capacitance at {CAP_FREQUENCY / 1e9:g} GHz, {up * 1e15:.1f} fF pulling "
          f"up and {down * 1e15:.1f} fF pulling down")
    parameters["tau"] = fit_pole(env, workdir, parameters, code_p, code_n)

    print_parameters(parameters)
    write_parameters(workdir, parameters, code_p, code_n)

    # the model's halves over every code, for the record
    if options.sweep:
        for name, (worst, rms) in half_sweep(env, workdir, parameters, found).items():
            print(f"{BENCH}: Verilog-A {name} against the transistor sweep, 64 codes with and without the half "
                  f"unit: worst {worst:+.3f}%, RMS {rms:.3f}%")
            print(f"{name}_worst_pct = {worst:.4f}")
            print(f"{name}_rms_pct = {rms:.4f}")

    # the model through the line
    eye, delay, points = model_eye(env, workdir, parameters, options.setting, code_p, code_n, options.periods)
    print(f"{BENCH}: Verilog-A model at setting {options.setting}, {options.periods * COUNT} PRBS7 bits through the "
          f"line: eye {eye.height_mv:.1f} mV by {eye.width_ui:.3f} UI, first bit {delay * 1e9:.3f} ns after it "
          f"left the source, {points} timepoints")
    print(f"eye_height_mv = {eye.height_mv:.2f}")
    print(f"eye_width_ui = {eye.width_ui:.4f}")

    # CPU of every simulation
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"{BENCH}: ngspice runs took {usage.ru_utime + usage.ru_stime:.1f} CPU seconds")
    print(f"cpu_seconds = {usage.ru_utime + usage.ru_stime:.1f}")


def main():
    parser = argparse.ArgumentParser(description="fit the Verilog-A model at the corner and run its eye")
    parser.add_argument("--setting", type=int, choices=range(4), default=3, help="de-emphasis setting (default 3)")
    parser.add_argument("--periods", type=int, default=1, help="PRBS7 periods after the preamble (default 1)")
    parser.add_argument("--sweep", action="store_true", help="also sweep the Verilog-A halves over every code")
    options = parser.parse_args()
    if options.periods < 1:
        parser.error("at least one period")
    try:
        body(options)
    except (lb.BenchError, MeasureError) as error:
        print(error, file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
