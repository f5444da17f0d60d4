"""Ludvane bench support: decks around the analog top level and the transistor trim search"""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.wrdata import read_wrdata  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# post selects of slices 9, 10 and 11 for each de-emphasis setting
SETTINGS = {0: (0, 0, 0), 1: (0, 0, 1), 2: (0, 1, 1), 3: (1, 1, 1)}
NOMINAL_DB = {0: 0.0, 1: 1.5836, 2: 3.5218, 3: 6.0206}
RESET_CODE = 32
LINE = """Xline padp padn farp farn ludvane_line
Xterm farp farn ludvane_term"""


class BenchError(Exception):
    pass


def environment(bench):
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{bench}: not run by signoff, {', '.join(missing)} unset")
    env = {name: os.environ[name] for name in names}
    env["PDK_ROOT"] = os.environ.get("PDK_ROOT", "/opt/pdk")
    return env


def includes(env, top=False):
    """models, listed cells, kit cells and the bench fixtures; top adds the wrapper levels"""
    lines = [
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        f".include {env['PDK_ROOT']}/{STDCELLS}",
        f".include {ROOT}/bench/lib/ludvane_pad.spice",
        ".options num_threads=1 method=gear reltol=1e-4 klu noopiter rshunt=1e12 gmin=1e-9",
    ]
    # gmin 1 nS across each junction, from the default 1 pS: the DC sweeps and the return-loss bench's
    # operating points then need less than half of the Newton iterations, with gmin stepping at fewer
    # points. Against 1 pS it moved the settled pad levels by less than 20 nV (levels at slow_cold and
    # fast_cold), the pad impedance by less than 20 uohm (return loss at typical), and no code of the
    # search (typical). See the design failures note on CI's CPU time.
    if top:
        lines[4:4] = [f".include {ROOT}/spice/ludvane_side.spice", f".include {ROOT}/spice/ludvane_top.spice",
                      f".include {ROOT}/bench/lib/ludvane_line.spice", f".include {ROOT}/bench/lib/ludvane_term.spice"]
    return "\n".join(lines)


def run(deck_text, name, workdir, bench):
    """one ngspice process; any error line or a non-zero exit fails the bench"""
    deck = Path(workdir) / f"{name}.sp"
    deck.write_text(deck_text)
    log = Path(workdir) / f"{name}.log"
    print(f"{bench}: running {name}", flush=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=workdir, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    print(f"{bench}: {name} took {seconds:.1f} CPU seconds", flush=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{bench}: ngspice failed on {name}, see {log}")
    errors = [line for line in (result.stdout + result.stderr).splitlines()
              if re.match(r"\s*(Error|ERROR)", line) or "timestep too small" in line.lower()]
    if errors:
        raise BenchError(f"{bench}: ngspice reported '{errors[0].strip()}' in {name}, see {log}")
    return result.stdout


def code_loop(sources):
    """control lines that put the vector `trial` on six logic-side sources, LSB first"""
    return f"""let rest = trial
foreach source {' '.join(sources)}
  let on = rest - 2*floor(rest/2)
  let rest = floor(rest/2)
  let level = on*supply
  alter $source dc = $&level
end"""


def compare(phase):
    """one comparator strobe; `decision` is 1 when inp was above vref"""
    # A 200 ps step limit, from 50 ps, lets the step control stride through the settled stretches
    # before the clock edge and after the decision, which saves 17% of the Newton iterations at
    # typical. Every decision stayed the same at each corner and in a typical mismatch sample.
    return f"""tran 5p 5n 0 200p
meas tran vref_settled find v(vref) at=0.95n
meas tran out_level find v(cmp_out) at=4.9n
let decision = out_level gt supply/2
let vref_error_mv = 1000*(vref_settled - supply/2)
echo {phase} compare $&trial decision $&decision vref_error_mv $&vref_error_mv"""


def search_deck(env):
    """replica, replica drive, vref and comparator wired as in ludvane_top, with the logic's search in .control"""
    logic = []
    for k in range(6):
        logic += [f"Vtp{k} ltp{k} 0 0", f"Xbtp{k} tp{k} ltp{k} vdd 0 sg13g2_buf_1",
                  f"Vtn{k} ltn{k} 0 0", f"Xbtn{k} tnb{k} ltn{k} vdd 0 sg13g2_inv_1",
                  f"Xbap{k} ap{k} 0 vdd 0 sg13g2_buf_4", f"Xban{k} anb{k} 0 vdd 0 sg13g2_inv_4"]
    numbered = lambda stem, count: " ".join(f"{stem}{k}" for k in range(count))  # noqa: E731
    rep = f"{numbered('rp', 7)} {numbered('rn', 7)}"
    trial_p = [f"vtp{k}" for k in range(6)]
    trial_n = [f"vtn{k}" for k in range(6)]
    return f"""Ludvane trim search
{includes(env)}

* supply and zq
Vdd vdd 0 {{vdd}}
Xzqpad zq vdd 0 ludvane_pad
Rzq zq 0 600

* calibration blocks
Xrep zq mid {rep} vdd 0 ludvane_replica
Xrd zq mid inp {numbered('tp', 6)} {numbered('tnb', 6)} enp ennb selm
+ {numbered('ap', 6)} {numbered('anb', 6)}
+ {rep} {numbered('cp', 6)} {numbered('cnb', 6)} branch_en vdd 0 ludvane_replica_drive
Xref vref refen vdd 0 ludvane_vref
Xcmp inp vref clk cmpen cmp_q vdd 0 ludvane_comparator
Xbout cmp_out cmp_q vdd 0 sg13g2_buf_1

* logic-side levels through the boundary cells
{chr(10).join(logic)}
Venp lenp 0 {{vdd}}
Xbenp enp lenp vdd 0 sg13g2_buf_4
Venn lenn 0 0
Xbenn ennb lenn vdd 0 sg13g2_inv_4
Vsel lsel 0 0
Xbsel selm lsel vdd 0 sg13g2_buf_1
Xbcmp cmpen vdd vdd 0 sg13g2_buf_1
Xbref refen vdd vdd 0 sg13g2_buf_1

* one low phase of the calibration clock, from 1 ns
Vclk lclk 0 pwl(0 {{vdd}} 1n {{vdd}} 1.03n 0)
Xbclk clk lclk vdd 0 sg13g2_buf_4

.control
set num_threads=1
let supply = @vdd[dc]
let code_p = 0
let code_n = 0
let cal_err = 0
let vref_search_error_mv = 0

* PMOS search: above VDD/2 the replica is too strong and the bit clears
let weight = 32
while weight >= 1
  let trial = code_p + weight
{code_loop(trial_p)}
{compare("pmos")}
  if decision = 0
    let code_p = trial
  end
  let weight = floor(weight/2)
end

* check compare at the final code; code 0 stands unless the replica is still too strong
let trial = code_p
{code_loop(trial_p)}
{compare("pmos_check")}
let vref_search_error_mv = vref_error_mv
if code_p = 63
  let cal_err = 1
end
if code_p = 0
  if decision = 1
    let cal_err = 1
  end
end

* NMOS search against the pull-up copy: above VDD/2 the pull-down is too weak and the bit stays
alter vsel dc = $&supply
alter venn dc = $&supply
let weight = 32
while weight >= 1
  let trial = code_n + weight
{code_loop(trial_n)}
{compare("nmos")}
  if decision = 1
    let code_n = trial
  end
  let weight = floor(weight/2)
end
let trial = code_n
{code_loop(trial_n)}
{compare("nmos_check")}
if code_n = 63
  let cal_err = 1
end
if code_n = 0
  if decision = 0
    let cal_err = 1
  end
end

echo search_result $&code_p $&code_n $&cal_err $&vref_search_error_mv
.endc
.end
"""


def search(env, workdir, bench):
    """run the transistor search; returns the codes the logic would apply and the search's own figures"""
    text = run(search_deck(env), "search", workdir, bench)
    found = re.findall(r"^search_result (\S+) (\S+) (\S+) (\S+)", text, re.M)
    if len(found) != 1:
        raise BenchError(f"{bench}: the search printed no result")
    compares = re.findall(r"^(pmos|nmos|pmos_check|nmos_check) compare", text, re.M)
    if len(compares) != 14:
        raise BenchError(f"{bench}: expected 14 compares, the search ran {len(compares)}")
    code_p, code_n, cal_err, vref_error = (float(x) for x in found[0])
    result = {"code_p": int(round(code_p)), "code_n": int(round(code_n)), "cal_err": int(round(cal_err)),
              "vref_error_mv": vref_error}
    # a saturated search keeps the reset codes, as the logic does
    if result["cal_err"]:
        result["applied_p"] = result["applied_n"] = RESET_CODE
    else:
        result["applied_p"], result["applied_n"] = result["code_p"], result["code_n"]
    return result


def state_sources(env, states):
    """logic-side levels that follow the dc value of Vstate, one state an integer

    A state is (setting, dn, dn1), or (setting, dn, dn1, code_p, code_n) when the applied codes
    change with the state too.
    """
    vdd = float(env["SIGNOFF_VDD"])
    names = ["post0", "post1", "post2", "ldn", "ldn1"]
    with_codes = all(len(state) == 5 for state in states)
    if not with_codes and any(len(state) != 3 for state in states):
        raise BenchError("every state must carry codes, or none")
    if with_codes:
        names += [f"applied_p{k}" for k in range(6)] + [f"applied_n{k}" for k in range(6)]
    lines = ["Vstate state 0 0"]
    for index, name in enumerate(names):
        points = []
        for k, state in enumerate(states):
            setting, dn, dn1 = state[:3]
            bits = list(SETTINGS[setting]) + [dn, dn1]
            if with_codes:
                bits += [state[3] >> bit & 1 for bit in range(6)] + [state[4] >> bit & 1 for bit in range(6)]
            level = bits[index] * vdd
            points += [f"({k - 0.45:g}, {level:g})", f"({k + 0.45:g}, {level:g})"]
        lines.append(f"E{name} {name} 0 TABLE {{V(state)}} = " + " ".join(points))
    return "\n".join(lines)


def trimmed_codes(env, workdir, bench):
    """the search at this corner and sample, with its codes printed for the record"""
    found = search(env, workdir, bench)
    print(f"code_p = {found['code_p']}")
    print(f"code_n = {found['code_n']}")
    return found


def top_deck(env, title, applied_p, applied_n, load, states, control):
    """ludvane_top with the given pad load and the states that Vstate selects

    The applied codes are static, or follow the states when applied_p and applied_n are None.
    """
    logic = []
    for k in range(6):
        if applied_p is not None:
            logic.append(f"Vapplied_p{k} applied_p{k} 0 {'{vdd}' if applied_p >> k & 1 else '0'}")
            logic.append(f"Vapplied_n{k} applied_n{k} 0 {'{vdd}' if applied_n >> k & 1 else '0'}")
        logic.append(f"Vtrial_p{k} trial_p{k} 0 0")
        logic.append(f"Vtrial_n{k} trial_n{k} 0 0")
    for name in ("cal_en_p", "cal_en_n", "sel_mid", "cmp_en", "vref_en", "cal_clk"):
        logic.append(f"V{name} {name} 0 0")
    ports = " ".join([f"applied_p{k}" for k in range(6)] + [f"applied_n{k}" for k in range(6)]
                     + [f"trial_p{k}" for k in range(6)] + [f"trial_n{k}" for k in range(6)])
    return f"""{title}
{includes(env, top=True)}

Vdd vdd 0 {{vdd}}
Xzqpad zq vdd 0 ludvane_pad
Rzq zq 0 600

* pads and their load
Xppad padp vdd 0 ludvane_pad
Xnpad padn vdd 0 ludvane_pad
{load}

* setting and data levels, one state a step of Vstate
* A DC sweep of Vstate starts each point from the last solution, which is many times faster than
* a fresh operating point for each state.
{state_sources(env, states)}
Xbdn dn ldn vdd 0 sg13g2_buf_4
Xbdn1 dn1 ldn1 vdd 0 sg13g2_buf_4

* logic-side levels
{chr(10).join(logic)}

Xtop padp padn zq dn dn1 cal_clk cmp_out
+ {ports}
+ cal_en_p cal_en_n sel_mid cmp_en vref_en post0 post1 post2 vdd 0 ludvane_top

.control
set num_threads=1
{control}
.endc
.end
"""


def sweep_states(env, title, applied_p, applied_n, load, states, vectors, workdir, name, bench):
    """one DC sweep through the states; returns a row of the given vectors for each state"""
    control = f"dc vstate 0 {len(states) - 1} 1\nwrdata {name}.txt {' '.join(vectors)}"
    run(top_deck(env, title, applied_p, applied_n, load, states, control), name, workdir, bench)
    scale, values = read_wrdata(Path(workdir) / f"{name}.txt", len(vectors))
    if len(scale) != len(states) or not np.allclose(scale, np.arange(len(states))):
        raise BenchError(f"{bench}: the sweep {name} gave {len(scale)} points for {len(states)} states")
    return values.T


def main(bench, body):
    """run a bench body, turning every failure into a message and a non-zero exit"""
    try:
        body()
    except (BenchError, ValueError) as error:
        print(error, file=sys.stderr)
        sys.exit(1)
    print(f"cpu_seconds = {cpu_seconds():.1f}")


def cpu_seconds():
    """CPU time of this process and every simulation that it has run"""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
