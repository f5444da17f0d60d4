#!/usr/bin/env python3
"""Ludvane calibration logic bench"""

import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from bench import ludvane_bench as lb  # noqa: E402
from bench import model as model_bench  # noqa: E402
from measure import slice_fit as fit  # noqa: E402
from measure.wrdata import read_named  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
BENCH = "logic"
RTL = [ROOT / "rtl" / name for name in ("ludvane_cal.sv", "ludvane_ctrl.sv")]
COSIM_SOURCES = RTL + [ROOT / "rtl" / "ludvane_cosim.sv"]
COSIM_IMAGE = ROOT / "build" / "rtl" / "ludvane_cosim.vvp"
LOGIC_INCLUDE = ROOT / "bench" / "lib" / "ludvane_logic.spice"
TESTBENCH = ROOT / "tests" / "cases" / "ludvane_logic_tb.sv"
MODEL = ROOT / "model" / "ludvane_tx.va"

# calibration clock and schedule, in ns
PERIOD = 10
FIRST_EDGE = 5
FIRST_REQUEST = 128
WINDOW = 400
REQUEST_LENGTH = 40
CYCLE_LIMIT = 32
ZQ_OHM = 600
OPEN_OHM = 1e9
SHORT_OHM = 1

# de-emphasis steps: (start, setting, post[2:0])
SETTING_STEPS = [(0, 0, "000"), (40.5, 1, "100"), (60.5, 2, "110"), (80.5, 3, "111"), (100.5, 0, "000")]

BUSES = ("applied_p", "applied_n", "trial_p", "trial_n")
FLAGS = ("cal_en_p", "cal_en_n", "sel_mid", "cmp_en", "vref_en", "cal_done", "cal_err")
OUTPUTS = [f"{bus}{bit}" for bus in BUSES for bit in range(6)] + list(FLAGS) + ["post0", "post1", "post2"]
RESET_STATE = {"applied_p": 32, "applied_n": 32, "trial_p": 32, "trial_n": 32,
               **{flag: 0 for flag in FLAGS}}


def say(*lines):
    for line in lines:
        print(line, flush=True)


def run_tool(command, workdir, log_name, what):
    """one tool run with its log kept; a non-zero exit fails the bench"""
    log = Path(workdir) / log_name
    result = subprocess.run(command, cwd=workdir, capture_output=True, text=True)
    text = result.stdout + result.stderr
    log.write_text(text)
    if result.returncode != 0:
        raise lb.BenchError(f"{BENCH}: {what} failed with exit {result.returncode}, see {log}")
    return text


def run_ngspice(deck_text, name, workdir):
    """one ngspice process; an error line, a d_cosim complaint or a non-zero exit fails the bench"""
    deck = Path(workdir) / f"{name}.sp"
    deck.write_text(deck_text)
    text = run_tool(["ngspice", "-b", deck.name], workdir, f"{name}.log", f"ngspice on {name}")
    patterns = (r"^\s*error", r"cannot open", r"failed to load", r"time reversal", r"timestep too small",
                r"could not", r"unknown (model|parameter|device)")
    for line in text.splitlines():
        if any(re.search(pattern, line, re.IGNORECASE) for pattern in patterns):
            raise lb.BenchError(f"{BENCH}: ngspice reported '{line.strip()}' in {name}, see {workdir}/{name}.log")
    return text


# Icarus testbench

def icarus_testbench(workdir):
    """compile and run the Icarus testbench; returns (failed checks, checks, unknown output bits after reset)"""
    image = workdir / "ludvane_logic_tb.vvp"
    say(f"{BENCH}: compiling the Icarus testbench")
    run_tool(["iverilog", "-g2012", "-Wall", "-s", "ludvane_logic_tb", "-o", str(image)]
             + [str(path) for path in RTL + [TESTBENCH]], workdir, "icarus_compile.log", "iverilog")
    say(f"{BENCH}: running the Icarus testbench")
    log = run_tool(["vvp", "-n", str(image)], workdir, "icarus.log", "vvp")

    for line in log.splitlines():
        if line.startswith(("FAIL", "longest", "unknown")) or "cycles" in line and "cal_done" in line:
            say(f"{BENCH} icarus: {line}")
    summary = re.findall(r"^(\d+) passed, (\d+) failed$", log, re.M)
    unknown = re.findall(r"^unknown output bits after reset: (\d+)$", log, re.M)
    if len(summary) != 1 or len(unknown) != 1:
        raise lb.BenchError(f"{BENCH}: the Icarus testbench printed no complete summary, see {workdir}/icarus.log")
    passed, failed = (int(count) for count in summary[0])
    if passed + failed == 0:
        raise lb.BenchError(f"{BENCH}: the Icarus testbench ran no check")
    say(f"{BENCH} icarus: {failed} of {passed + failed} checks failed, {unknown[0]} unknown output bits "
        f"after reset")
    return failed, passed + failed, int(unknown[0])


# model fitted at the corner

def half_parameters():
    """names of ludvane_half's parameters, from the model source"""
    text = MODEL.read_text()
    found = re.search(r"^module\s+ludvane_half\b(.*?)^endmodule", text, re.M | re.S)
    if not found:
        raise lb.BenchError(f"{BENCH}: {MODEL.relative_to(ROOT)} holds no module ludvane_half")
    return re.findall(r"^\s*parameter\s+(?:real|integer)\s+(\w+)", found.group(1), re.M)


def fitted_parameters(names, found, vdd):
    """ludvane_half's parameters as the model bench fits them to this corner's transistor sweeps"""
    parameters, _ = model_bench.fit_slice(found, vdd)
    # the kind of half is set here, and the input width and off conductance are not fitted
    wanted = [name for name in names if name not in ("pull_up", "half", "v_width", "g_off")]
    missing = [name for name in wanted if name not in parameters]
    if missing:
        raise lb.BenchError(f"{BENCH}: the model bench's fit gives no {', '.join(missing)}")
    return {name: float(parameters[name]) for name in wanted}


def fit_corner(env, workdir):
    """the model's half parameters from the slice and replica at this corner, and the codes of a search on them"""
    vdd = float(env["SIGNOFF_VDD"])
    say(f"{BENCH}: sweeping the slice under its pre-driver and the replica over every code")
    found = model_bench.characterise(env, workdir, BENCH)
    parameters = fitted_parameters(half_parameters(), found, vdd)
    searched = fit.trim_codes((vdd / 2) / found["zq"], (vdd / 2) / found["copy"],
                              (vdd / 2) / found["replica_pulldown"])
    return parameters, searched


def compile_model(workdir):
    say(f"{BENCH}: compiling {MODEL.relative_to(ROOT)} with openvaf")
    target = workdir / "ludvane_tx.osdi"
    run_tool(["openvaf", str(MODEL), "-o", str(target)], workdir, "openvaf.log", "openvaf")
    if not target.exists():
        raise lb.BenchError(f"{BENCH}: openvaf wrote no {target.name}")
    return target


def model_cards(parameters):
    values = " ".join(f"{name}={value:.9g}" for name, value in sorted(parameters.items()))
    return "\n".join([
        f".model pull_up ludvane_half pull_up=1 half=0 {values}",
        f".model pull_up_copy ludvane_half pull_up=1 half=1 {values}",
        f".model pull_down ludvane_half pull_up=0 half=0 {values}",
    ])


def code_bits(stem, source, vdd):
    """six bit levels that follow the value of a code source, MSB first"""
    lines = []
    for bit in range(5, -1, -1):
        low, high = 2 ** bit, 2 ** (bit + 1)
        lines.append(f"B{stem}{bit} {stem}{bit} 0 v={vdd}*(floor((v({source})+0.25)/{low})"
                     f"-2*floor((v({source})+0.25)/{high}))")
    return "\n".join(lines)


def bit_nodes(stem):
    return " ".join(f"{stem}{bit}" for bit in range(5, -1, -1))


# expected codes from the model

def table_deck(title, vdd, temp, osdi, parameters, body, control):
    return f"""{title}
.param vdd={vdd}
.temp {temp}
.options num_threads=1
{model_cards(parameters)}

Vsupply vdd 0 {vdd}
Ven en 0 {vdd}
{body}

.control
pre_osdi {osdi}
set num_threads=1
set wr_singlescale
set wr_vecnames
{control}
.endc
.end
"""


def mid_table(corner, vdd, temp, osdi, parameters, workdir):
    """mid for every pair of pull-up and pull-down codes, indexed [code_p][code_n]"""
    body = f"""Vcode_p code_p 0 0
Vcode_n code_n 0 0
{code_bits("p", "code_p", vdd)}
{code_bits("n", "code_n", vdd)}
Ncopy mid vdd en {bit_nodes("p")} vdd 0 pull_up_copy
Ndown mid 0 en {bit_nodes("n")} vdd 0 pull_down"""
    control = "dc vcode_n 0 63 1 vcode_p 0 63 1\nwrdata mid.txt v(mid)"
    run_ngspice(table_deck(f"Ludvane pull-down against the pull-up copy, {corner}", vdd, temp, osdi, parameters,
                           body, control), "mid", workdir)
    scale, vectors = read_named(workdir / "mid.txt")
    if len(scale) != 64 * 64 or not np.allclose(scale, np.tile(np.arange(64), 64)):
        raise lb.BenchError(f"{BENCH}: the mid table of {corner} has {len(scale)} points, not 4096")
    return vectors["v(mid)"].reshape(64, 64)


def pullup_currents(corner, vdd, temp, osdi, parameters, thresholds, workdir):
    """current of the zq pull-up at each code, its node forced to each threshold"""
    lines = ["Vcode_p code_p 0 0", code_bits("p", "code_p", vdd)]
    for index, threshold in enumerate(thresholds):
        if not 0 < threshold < vdd:
            raise lb.BenchError(f"{BENCH}: a decision threshold of {threshold:.4f} V at {corner} lies outside "
                                f"the supply")
        lines.append(f"Nforced{index} forced{index} vdd en {bit_nodes('p')} vdd 0 pull_up")
        lines.append(f"Vforced{index} forced{index} 0 {threshold:.9g}")
    vectors = code_table(f"Ludvane zq pull-up with its node forced, {corner}", "forced",
                         [f"i(vforced{index})" for index in range(len(thresholds))], lines,
                         (corner, vdd, temp, osdi, parameters), workdir)

    # a source's current is positive into its + node, which is where the pull-up pushes it
    currents = {}
    for index, threshold in enumerate(thresholds):
        current = vectors[f"i(vforced{index})"]
        if np.any(current <= 0) or np.any(np.diff(current) <= 0):
            raise lb.BenchError(f"{BENCH}: the zq pull-up of {corner} does not get stronger with the code "
                                f"at {threshold:.4f} V")
        currents[threshold] = current
    return currents


def code_table(title, stem, probes, lines, setting, workdir):
    """one DC sweep of code_p over 0 to 63, the probes' vectors by name"""
    corner, vdd, temp, osdi, parameters = setting
    control = f"dc vcode_p 0 63 1\nwrdata {stem}.txt " + " ".join(probes)
    run_ngspice(table_deck(title, vdd, temp, osdi, parameters, "\n".join(lines), control), stem, workdir)
    scale, vectors = read_named(workdir / f"{stem}.txt")
    if len(scale) != 64 or not np.allclose(scale, np.arange(64)):
        raise lb.BenchError(f"{BENCH}: the {stem} table of {corner} has {len(scale)} points, not 64")
    return vectors


def zq_table(corner, vdd, temp, osdi, parameters, resistors, workdir):
    """zq at each code for each zq resistor"""
    lines = ["Vcode_p code_p 0 0", code_bits("p", "code_p", vdd)]
    for index, ohm in enumerate(resistors):
        lines.append(f"Nzq{index} zq{index} vdd en {bit_nodes('p')} vdd 0 pull_up")
        lines.append(f"Rleak{index} zq{index} 0 {OPEN_OHM:g}")
        if ohm < OPEN_OHM:
            lines.append(f"Rzq{index} zq{index} 0 {ohm:.9g}")
    vectors = code_table(f"Ludvane zq against its resistor, {corner}", "zq",
                         [f"v(zq{index})" for index in range(len(resistors))], lines,
                         (corner, vdd, temp, osdi, parameters), workdir)
    return [vectors[f"v(zq{index})"] for index in range(len(resistors))]


def boundary(levels, above, threshold, what):
    """highest code whose level is on the `above` side of the threshold, and whether code 0 is

    zq rises with the pull-up code and mid falls with the pull-down code, so either side is one run of
    codes from code 0.
    """
    step = np.diff(levels) * (-1 if above else 1)
    if np.any(step < -1e-9):
        raise lb.BenchError(f"{BENCH}: {what} is not monotonic in the code")
    on_side = levels > threshold if above else levels <= threshold
    codes = np.nonzero(on_side)[0]
    return (int(codes.max()) if len(codes) else 0), bool(on_side[0])


def expected_result(vdd, zq_levels, mid_table, offset, what):
    """codes and cal_err that the model calls for with an ideal reference and this comparator offset"""
    # PMOS: zq above the reference means too strong, so the highest code that is not too strong wins
    code_p, zero_ok_p = boundary(zq_levels + offset, False, vdd / 2, f"zq in {what}")
    error_p = code_p == 63 or (code_p == 0 and not zero_ok_p)

    # NMOS: mid above the reference means too weak, so the highest code still too weak wins
    code_n, zero_ok_n = boundary(mid_table[code_p] + offset, True, vdd / 2, f"mid in {what}")
    error_n = code_n == 63 or (code_n == 0 and not zero_ok_n)
    return code_p, code_n, int(error_p or error_n)


def plan_cases(corner, vdd, temp, osdi, parameters, workdir):
    """the calibrations of one run, each with its zq resistor, comparator offset and expected result"""
    mid = mid_table(corner, vdd, temp, osdi, parameters, workdir)

    def offset_between(levels, code):
        """offset that puts a decision on mid half way between code and code + 1"""
        return vdd / 2 - (levels[code] + levels[code + 1]) / 2

    # A valid code 0 of one half needs the decision between its codes 0 and 1 while the other half lands
    # inside its range. The zq resistor alone cannot place both at every corner, so the comparator offset
    # moves the threshold, as a real offset would, for both searches alike.

    # a valid pull-up code 0, with the pull-down kept off its ends
    down = int(np.count_nonzero(mid[0] > vdd / 2)) - 1
    zero_p_offset = 0.0 if 2 <= down <= 61 else offset_between(mid[0], 2 if down < 2 else 60)

    # a valid pull-down code 0, at the pull-up code that needs the least offset
    offsets = {code: offset_between(mid[code], 0) for code in range(2, 62)}
    zero_n_code = min(offsets, key=lambda code: abs(offsets[code]))
    zero_n_offset = offsets[zero_n_code]

    # The pull-up's resistance depends on the voltage across it, so its current is taken with zq
    # forced to each decision threshold that a case uses.
    thresholds = sorted({vdd / 2, vdd / 2 - zero_p_offset, vdd / 2 - zero_n_offset})
    currents = pullup_currents(corner, vdd, temp, osdi, parameters, thresholds, workdir)

    def resistor_between(code, offset):
        """zq resistor that puts the PMOS decision half way between code and code + 1"""
        threshold = vdd / 2 - offset
        current = currents[threshold]
        return threshold / math.sqrt(current[code] * current[code + 1])

    # a second search that lands 8 codes further from the nearer end
    nominal = int(np.count_nonzero(currents[vdd / 2] <= (vdd / 2) / ZQ_OHM)) - 1
    second = nominal + 8 if nominal < 32 else nominal - 8
    second_ohm = resistor_between(second, 0.0)
    zero_p_ohm = resistor_between(0, zero_p_offset)
    zero_n_ohm = resistor_between(zero_n_code, zero_n_offset)

    cases = [
        ("normal", ZQ_OHM, 0.0, False),
        ("second in a row", second_ohm, 0.0, False),
        ("cal_req during the search", ZQ_OHM, 0.0, True),
        ("zq open", OPEN_OHM, 0.0, False),
        ("zq shorted", SHORT_OHM, 0.0, False),
        ("valid pull-up code 0", zero_p_ohm, zero_p_offset, False),
        ("valid pull-down code 0", zero_n_ohm, zero_n_offset, False),
        ("comparator stuck high", ZQ_OHM, vdd, False),
        ("comparator stuck low", ZQ_OHM, -vdd, False),
        ("normal after errors", ZQ_OHM, 0.0, False),
    ]
    resistors = sorted({ohm for _, ohm, _, _ in cases})
    levels = dict(zip(resistors, zq_table(corner, vdd, temp, osdi, parameters, resistors, workdir)))

    planned = []
    for index, (name, ohm, offset, requests) in enumerate(cases):
        expected = expected_result(vdd, levels[ohm], mid, offset, f"{name} at {corner}")
        planned.append({"name": name, "ohm": ohm, "offset": offset, "requests": requests,
                        "expected": expected, "request": FIRST_REQUEST + index * WINDOW})

    # refuse a case that the model turns into another
    intended = {"second in a row": lambda p, n, e: not e and (p, n) != planned[0]["expected"][:2],
                "valid pull-up code 0": lambda p, n, e: p == 0 and not e,
                "valid pull-down code 0": lambda p, n, e: n == 0 and not e,
                "zq open": lambda p, n, e: p == 0 and e,
                "zq shorted": lambda p, n, e: p == 63 and e}
    for case in planned:
        test = intended.get(case["name"])
        if test and not test(*case["expected"]):
            raise lb.BenchError(f"{BENCH}: at {corner} the model gives {case['name']} the result "
                                f"{case['expected']}, so the case tests nothing")
    return planned


# co-simulation deck

def pwl(points, vdd=None, ramp=0.05):
    """PWL source text from (time in ns, level) steps"""
    text = []
    for index, (time, level) in enumerate(points):
        value = level * vdd if vdd is not None else level
        if index == 0:
            text.append(f"0 {value:.9g}")
        else:
            text.append(f"{time:g}n {previous:.9g} {time + ramp:g}n {value:.9g}")
        previous = value
    return "pwl(" + " ".join(text) + ")"


def request_steps(cases):
    steps = [(0, 0)]
    for case in cases:
        start = case["request"]
        pulses = [(start, REQUEST_LENGTH)]
        if case["requests"]:
            # once in the PMOS search and once in the NMOS search
            pulses += [(start + 8 * PERIOD, 2 * PERIOD), (start + 15 * PERIOD, PERIOD)]
        for begin, length in pulses:
            steps += [(begin, 1), (begin + length, 0)]
    return steps


def cosim_deck(corner, vdd, temp, osdi, parameters, cases, stop):
    """the logic through d_cosim with the replica model, the reference, the selector and a latched comparator"""
    # step the zq resistor and the comparator offset while the logic is idle, 20 ns before each request
    conductance = [(0, 1 / ZQ_OHM)] + [(case["request"] - 20, 0 if case["ohm"] >= OPEN_OHM else 1 / case["ohm"])
                                       for case in cases]
    offset = [(0, 0.0)] + [(case["request"] - 20, case["offset"]) for case in cases]
    setting_high = [(start, setting >> 1) for start, setting, _ in SETTING_STEPS]
    setting_low = [(start, setting & 1) for start, setting, _ in SETTING_STEPS]
    saved = " ".join(f"v({node})" for node in OUTPUTS + ["cmp_out", "zq", "mid"])
    return f"""Ludvane calibration logic against the replica model, {corner}
.param vdd={vdd}
.temp {temp}
.options num_threads=1
.include ludvane_logic.spice
{model_cards(parameters)}

* supplies
Vsupply vdd 0 {vdd}
Vground vss 0 0

* clock, reset, request and setting
* Reset falls at 1 ns and is released between the edges at 15 and 25 ns.
Vclk cal_clk 0 pulse(0 {vdd} {FIRST_EDGE}n 50p 50p {PERIOD / 2 - 0.05:g}n {PERIOD}n)
Vrst rst_n 0 pwl(0 {vdd} 1n {vdd} 1.05n 0 22n 0 22.05n {vdd})
Vreq cal_req 0 {pwl(request_steps(cases), vdd)}
Vdeemph1 deemph1 0 {pwl(setting_high, vdd)}
Vdeemph0 deemph0 0 {pwl(setting_low, vdd)}

Xlogic cal_clk rst_n cal_req cmp_out deemph1 deemph0
+ {' '.join(OUTPUTS)}
+ vdd vss ludvane_logic

* replica: zq pull-up, pull-up copy and pull-down
Nzq zq vdd cal_en_p {bit_nodes("trial_p")} vdd vss pull_up
Ncopy mid vdd cal_en_p {bit_nodes("trial_p")} vdd vss pull_up_copy
Ndown mid vss cal_en_n {bit_nodes("trial_n")} vdd vss pull_down
Czq zq vss 250f
Cmid mid vss 250f
Rmid mid vss {OPEN_OHM:g}

* zq resistor, a conductance that steps between calibrations
Vgzq gzq 0 {pwl(conductance, ramp=1)}
Bzq zq vss i=v(zq,vss)*v(gzq)
Rleak zq vss {OPEN_OHM:g}

* reference at VDD/2 while enabled, and the zq/mid selector
Bvref vref vss v=v(vref_en,vss) > {vdd / 2} ? {vdd / 2} : 0
Binp inp vss v=v(sel_mid,vss) > {vdd / 2} ? v(mid,vss) : v(zq,vss)

* comparator: inp plus offset against vref, decided at the falling clock edge while cmp_en is high, held
* until the next decision and cleared while cmp_en is low
Voffset offset 0 {pwl(offset, ramp=1)}
Bdiff diff 0 v=v(inp,vss)+v(offset)-v(vref,vss)
asign [diff] [d_above] sign
.model sign adc_bridge in_low=0 in_high=0 rise_delay=10p fall_delay=10p
aclock [cal_clk cmp_en] [d_clk d_enable] level
.model level adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p
aclock_n d_clk d_clk_n invert
aenable_n d_enable d_clear invert
.model invert d_inverter rise_delay=10p fall_delay=10p
adecide d_above d_clk_n null d_clear d_decision null decide
.model decide d_dff clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p ic=0
adrive [d_decision] [cmp_drive] drive
.model drive dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p
Rcmp cmp_drive cmp_out 1k
Ccmp cmp_out vss 10f

.control
pre_osdi {osdi}
set num_threads=1
set wr_singlescale
set wr_vecnames
save {saved}
tran 1n {stop}n
linearize
wrdata cosim.txt {saved}
.endc
.end
"""


# checks of one run

class Waves:
    def __init__(self, path, vdd):
        time, vectors = read_named(path)
        self.vdd = vdd
        self.time = np.round(time * 1e9, 6)
        self.nodes = {name[2:-1] if name.startswith("v(") else name: values for name, values in vectors.items()}
        missing = [node for node in OUTPUTS + ["cmp_out"] if node not in self.nodes]
        if missing:
            raise lb.BenchError(f"{BENCH}: {path.name} lacks {', '.join(missing)}")

    def at(self, node, when):
        index = int(np.searchsorted(self.time, when))
        if index >= len(self.time) or abs(self.time[index] - when) > 1e-6:
            raise lb.BenchError(f"{BENCH}: no sample at {when} ns")
        return self.nodes[node][index]

    def bit(self, node, when):
        """1, 0, or None for a level between the rails"""
        value = self.at(node, when)
        if value > 0.9 * self.vdd:
            return 1
        if value < 0.1 * self.vdd:
            return 0
        return None

    def state(self, when):
        state = {flag: self.bit(flag, when) for flag in FLAGS}
        for bus in BUSES:
            bits = [self.bit(f"{bus}{bit}", when) for bit in range(6)]
            state[bus] = None if None in bits else sum(value << bit for bit, value in enumerate(bits))
        bits = [self.bit(f"post{bit}", when) for bit in (2, 1, 0)]
        state["post"] = None if None in bits else "".join(str(value) for value in bits)
        return state


def edge(index):
    return FIRST_EDGE + index * PERIOD


def after_edge(index):
    """sample time 1 ns before the next rising edge"""
    return edge(index) + PERIOD - 1


def code_text(code):
    return "x" if code is None else str(code)


def check_run(corner, waves, cases):
    """every check of one run; returns (lines, failures, checks, the final trial codes of each case)"""
    lines = []
    codes = []
    tally = {"failures": 0, "checks": 0}

    def check(ok, label):
        tally["checks"] += 1
        if not ok:
            tally["failures"] += 1
            lines.append(f"{BENCH} {corner}: MISS {label}")
        return ok

    # find levels between the rails after reset
    settled = waves.time >= 2
    for node in OUTPUTS:
        values = waves.nodes[node][settled]
        between = np.nonzero((values > 0.1 * waves.vdd) & (values < 0.9 * waves.vdd))[0]
        first = f"{waves.time[settled][between[0]]:g} ns" if len(between) else ""
        check(len(between) == 0, f"{node} between the rails from {first}")

    # compare with the reset values across an edge in reset and after release
    for index, when in ((0, "held"), (2, "released")):
        state = waves.state(after_edge(index))
        ok = check(all(state[name] == value for name, value in RESET_STATE.items()),
                   f"reset values with reset {when}, got {state}")
        lines.append(f"{BENCH} {corner}: reset values with reset {when}: {'pass' if ok else 'MISS'}")

    # decode every setting
    for (_, setting, post), (end, _, _) in zip(SETTING_STEPS[:-1], SETTING_STEPS[1:]):
        when = math.floor(end) - 1
        got = waves.state(when)["post"]
        ok = check(got == post, f"setting {setting} gives post {got}, expected {post}")
        lines.append(f"{BENCH} {corner}: setting {setting}, post[2:0] {got} expected {post}: "
                     f"{'pass' if ok else 'MISS'}")

    applied = (RESET_STATE["applied_p"], RESET_STATE["applied_n"])
    for number, case in enumerate(cases, 1):
        start = case["request"]
        first = (start - FIRST_EDGE) // PERIOD + 1
        last = first + WINDOW // PERIOD - 1
        states = {index: waves.state(after_edge(index)) for index in range(first, last + 1)}
        expected_p, expected_n, expected_err = case["expected"]
        before = len(lines)

        # count the cycles from cal_req to cal_done, which falls at Start and rises at Apply
        low = next((index for index in range(first, last + 1) if states[index]["cal_done"] == 0), None)
        done = None if low is None else next(
            (index for index in range(low, last + 1) if states[index]["cal_done"] == 1), None)
        cycles = None if done is None else done - first + 1
        check(cycles is not None and cycles <= CYCLE_LIMIT,
              f"{case['name']}: cal_done {'never raised' if cycles is None else f'after {cycles} cycles'}")
        final = states[done if done is not None else last]

        # compare the codes with the model's
        got_p, got_n, got_err = final["trial_p"], final["trial_n"], final["cal_err"]
        codes.append((got_p, got_n))
        check(got_p is not None and abs(got_p - expected_p) <= 1,
              f"{case['name']}: pull-up code {code_text(got_p)}, expected {expected_p}")
        check(got_n is not None and abs(got_n - expected_n) <= 1,
              f"{case['name']}: pull-down code {code_text(got_n)}, expected {expected_n}")
        check(got_err == expected_err, f"{case['name']}: cal_err {code_text(got_err)}, expected {expected_err}")

        # check that the applied codes hold through the search and are then taken, or kept on an error
        held = all((states[index]["applied_p"], states[index]["applied_n"]) == applied
                   for index in range(first, (done if done is not None else last + 1)))
        check(held, f"{case['name']}: applied codes moved during the search")
        result = (final["applied_p"], final["applied_n"])
        wanted = applied if expected_err else (got_p, got_n)
        check(result == wanted, f"{case['name']}: applied codes {code_text(result[0])}/{code_text(result[1])}, "
                                f"expected {'the previous' if expected_err else 'the final trial'} codes "
                                f"{code_text(wanted[0])}/{code_text(wanted[1])}")

        # check that the replica, reference and comparator are off and that no second search starts
        check(all(final[flag] == 0 for flag in ("cal_en_p", "cal_en_n", "sel_mid", "cmp_en", "vref_en")),
              f"{case['name']}: an enable stayed on after cal_done")
        idle = done is not None and all(
            states[index]["cal_done"] == 1 and states[index]["cmp_en"] == 0 and states[index]["cal_en_p"] == 0
            and (states[index]["trial_p"], states[index]["trial_n"]) == (got_p, got_n)
            for index in range(done, last + 1))
        check(idle, f"{case['name']}: a second search followed")

        verdict = "pass" if len(lines) == before else "MISS"
        if case["ohm"] >= OPEN_OHM:
            zq = "zq open"
        else:
            zq = f"zq {case['ohm']:.1f} ohm"
        lines.append(
            f"{BENCH} {corner}: case {number} {case['name']}, {zq}, offset {1000 * case['offset']:.1f} mV: "
            f"codes {code_text(got_p)}/{code_text(got_n)} expected {expected_p}/{expected_n}, "
            f"cal_err {code_text(got_err)} expected {expected_err}, "
            f"applied {code_text(result[0])}/{code_text(result[1])}, "
            f"{'no cal_done' if cycles is None else f'{cycles} cycles'}: {verdict}")
        applied = result
    return lines, tally["failures"], tally["checks"], codes


def run_corner(corner, vdd, temp, osdi, parameters, workdir):
    """expected codes from the model, then one co-simulation run with every case"""
    cases = plan_cases(corner, vdd, temp, osdi, parameters, workdir)
    say(*(f"{BENCH} {corner}: {case['name']} expects codes {case['expected'][0]}/{case['expected'][1]}, "
          f"cal_err {case['expected'][2]}" for case in cases))

    include = LOGIC_INCLUDE.read_text()
    if "$ROOT/build/rtl/ludvane_cosim.vvp" not in include:
        raise lb.BenchError(f"{BENCH}: {LOGIC_INCLUDE.relative_to(ROOT)} no longer names the compiled logic")
    # ngspice lowercases a model card's strings, so the compiled logic is linked into the run folder and
    # named there without its path, which may hold capitals
    image = workdir / COSIM_IMAGE.name
    image.unlink(missing_ok=True)
    image.symlink_to(COSIM_IMAGE)
    (workdir / "ludvane_logic.spice").write_text(
        include.replace("$ROOT/build/rtl/ludvane_cosim.vvp", COSIM_IMAGE.name).replace("$ROOT", str(ROOT)))
    stop = cases[-1]["request"] + WINDOW + 2 * PERIOD
    say(f"{BENCH} {corner}: running the logic through d_cosim against the replica model")
    run_ngspice(cosim_deck(corner, vdd, temp, osdi, parameters, cases, stop), "cosim", workdir)
    waves = Waves(workdir / "cosim.txt", vdd)
    if waves.time[-1] < stop - 1:
        raise lb.BenchError(f"{BENCH}: the run at {corner} stopped at {waves.time[-1]:g} ns")
    lines, failures, checks, codes = check_run(corner, waves, cases)
    lines.append(f"{BENCH} {corner}: {failures} of {checks} checks missed")
    say(*lines)
    return failures, checks, cases[0]["expected"], codes[0]


def require(paths):
    for path in paths:
        if not path.exists():
            raise lb.BenchError(f"{BENCH}: {path.relative_to(ROOT)} is missing")


def body():
    env = lb.environment(BENCH)
    workdir = Path(env["SIGNOFF_DIR"]).resolve()
    corner = os.environ.get("SIGNOFF_CORNER", "")
    temp = os.environ.get("SIGNOFF_TEMP")
    if not corner or temp is None:
        raise lb.BenchError(f"{BENCH}: not run by signoff at a corner, SIGNOFF_CORNER or SIGNOFF_TEMP unset")
    vdd, temp = float(env["SIGNOFF_VDD"]), float(temp)
    missing = [tool for tool in ("iverilog", "vvp", "ngspice", "openvaf") if shutil.which(tool) is None]
    if missing:
        raise lb.BenchError(f"{BENCH}: {', '.join(missing)} not on PATH")

    # run the reset test and the behavioural checks in Icarus
    require(COSIM_SOURCES + [TESTBENCH])
    icarus_failures, icarus_checks, unknown = icarus_testbench(workdir)
    print(f"reset_unknown_outputs = {unknown}", flush=True)

    # take the compiled logic that the whole bench runs too
    require([MODEL, LOGIC_INCLUDE])
    if not COSIM_IMAGE.exists() or any(path.stat().st_mtime > COSIM_IMAGE.stat().st_mtime
                                       for path in COSIM_SOURCES):
        raise lb.BenchError(f"{BENCH}: {COSIM_IMAGE.relative_to(ROOT)} is missing or older than rtl/, "
                            f"run make rtl")

    # fit the model's halves to this corner's transistors
    parameters, searched = fit_corner(env, workdir)
    say(f"{BENCH} {corner}: fitted R_s {parameters['r_series']:.2f} ohm; PMOS G0 {parameters['g0_p'] * 1e3:.4f} mS, "
        f"G_lsb {parameters['glsb_p'] * 1e6:.2f} uS, knee {parameters['vk_p']:.4f} V; NMOS G0 "
        f"{parameters['g0_n'] * 1e3:.4f} mS, G_lsb {parameters['glsb_n'] * 1e6:.2f} uS, knee "
        f"{parameters['vk_n']:.4f} V",
        f"{BENCH} {corner}: a search on the transistor sweeps reaches {searched[0]}/{searched[1]} against 600 ohm "
        f"(not judged here)")

    # run the logic against the replica model
    osdi = compile_model(workdir)
    cosim_failures, cosim_checks, expected, simulated = run_corner(corner, vdd, temp, osdi, parameters, workdir)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = usage.ru_utime + usage.ru_stime
    say(f"{BENCH} {corner}: {icarus_failures} of {icarus_checks} Icarus checks and {cosim_failures} of "
        f"{cosim_checks} co-simulation checks missed, {cpu:.1f} CPU seconds in the tools")
    print(f"expected_code_p = {expected[0]}")
    print(f"expected_code_n = {expected[1]}")
    # codes between the rails are already a miss and print no figure
    for name, code in zip(("code_p", "code_n"), simulated):
        if code is not None:
            print(f"{name} = {code}")
    print(f"failures = {icarus_failures + cosim_failures}")


if __name__ == "__main__":
    lb.main(BENCH, body)
