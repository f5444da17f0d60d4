#!/usr/bin/env python3
"""Ludvane core wiring bench"""

import json
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.errors import MeasureError  # noqa: E402
from measure.wiring import Column, Netlist, forced_ohm, read_positions, read_voltages, temperature_factor  # noqa: E402

BENCH = "core_wiring"
GDS = ROOT / "build/layout/ludvane_core.gds"
TARGET_OHM = 600.0
HALVES = {"slice": ("up", "down"), "zq": ("up",), "copy": ("up",), "pd": ("down",)}
PAD = {"slice": "pad", "zq": "zq", "copy": "mid", "pd": "mid"}

# Settled pad levels of the 6 dB setting
# Nine main slices drive D[n] and three post slices its complement. On a bit that repeats the last,
# the driver is 0.75 VDD (or 0.25 VDD) behind 50 ohm into the 50 ohm line at VDD/2, so the pad settles
# at 0.625 VDD (0.375 VDD), and each post slice pulls down from 0.625 VDD (up from 0.375 VDD): 0.625 VDD
# across 600 ohm, the most that any slice carries.
EM_PAD = {"up": 0.375, "down": 0.625}


class BenchError(Exception):
    pass


def run(command, workdir, name, env=None):
    """one tool run; a non-zero exit fails the bench"""
    print(f"{BENCH}: running {name}", flush=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(command, cwd=workdir, capture_output=True, text=True, env=env)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = Path(workdir) / f"{name}.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{BENCH}: {name} failed, see {log}")
    seconds = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    print(f"{BENCH}: {name} took {seconds:.1f} CPU seconds", flush=True)
    return result.stdout


def code_lines(half, code, gate="g{kind}{k}"):
    """control lines that set the gates of one half for the code in vector `code`, the other off"""
    lines = []
    for k in range(7):
        bit = "1" if k == 0 else f"floor({code}/{2 ** (k - 1)}) - 2*floor({code}/{2 ** k})"
        up, down = gate.format(kind="p", k=k), gate.format(kind="n", k=k)
        if half == "up":
            lines += [f"let level = (1 - ({bit}))*supply", f"alter v{up} dc = $&level", f"alter v{down} dc = 0"]
        else:
            lines += [f"let level = ({bit})*supply", f"alter v{down} dc = $&level", f"alter v{up} dc = $&supply"]
    return lines


# Vectors made before the first analysis stay visible after it; later ones live in one plot only.
CONTROL = ["set num_threads=1", "set width=240", "set numdgt=14", "let supply = @vdd[dc]", "let half_supply = supply/2",
           *(f"let {name} = 0" for name in ("code", "weight", "trial", "above", "ohm", "ohm_below", "ohm_above", "trim_up",
                                           "trim_down", "point", "level", "pad_level", "current"))]


def column_deck(env, role, ports, trims):
    """the wired column: searches the trim of a slice, prints each forced point and writes the node
    voltages of the 6 dB points"""
    nets = ["pw" if port == PAD[role] else port for port in ports]
    gates = [f"Vg{kind}{k} g{kind}{k} 0 0" for kind in "pn" for k in range(7)]
    control = list(CONTROL)

    # Search each half's trim nearest 600 ohm with the pad at VDD/2
    # Successive approximation finds the highest code above 600 ohm, and the next code is the other
    # candidate.
    for half in HALVES[role]:
        if role == "slice":
            control += ["let code = 0", "let weight = 32", "while weight >= 1", "let trial = code + weight",
                        *code_lines(half, "trial"), "op", "let ohm = half_supply/abs(i(vpw))",
                        f"if ohm > {TARGET_OHM}", "let code = trial", "end", "let weight = floor(weight/2)", "end",
                        "let above = code + 1", "if above > 63", "let above = 63", "end",
                        *code_lines(half, "code"), "op", "let ohm_below = half_supply/abs(i(vpw))",
                        *code_lines(half, "above"), "op", "let ohm_above = half_supply/abs(i(vpw))",
                        f"let trim_{half} = code",
                        f"if abs(ohm_above - {TARGET_OHM}) < abs(ohm_below - {TARGET_OHM})", f"let trim_{half} = above", "end",
                        f"echo trim {half} $&trim_{half} $&ohm_below $&ohm_above"]
        else:
            control += [f"let trim_{half} = {trims[half]}"]

        # Forced points at codes 0, the trim and 63, and the 6 dB point at the trim
        for label, value in (("zero", "0"), ("trim", f"trim_{half}"), ("full", "63")):
            control += [f"let point = {value}", *code_lines(half, "point"), "op", "let current = i(vpw)",
                        f"echo point {half} {label} $&point $&half_supply $&current"]
        control += [f"let pad_level = {EM_PAD[half]}*supply", "alter vpw dc = $&pad_level", f"let point = trim_{half}",
                    *code_lines(half, "point"), "op", f"print all > em_{half}.txt",
                    "let current = i(vpw)", f"echo em {half} $&point $&pad_level $&current",
                    "alter vpw dc = $&half_supply"]
    return "\n".join([
        f"Ludvane core wiring, {role} column",
        f".include {env['SIGNOFF_HEADER']}",
        ".include wired.cir",
        ".options num_threads=1 klu",
        "Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
        *gates,
        "Vpw pw 0 {vdd/2}",
        f"Xwired {' '.join(nets)} column_wired",
        ".control", *control, ".endc", ".end", ""])


def core_deck(env, ports, slice_number, codes):
    """the signed-off netlist of the core, which holds no wiring resistance, at the same points: one
    slice and each half of the replica driven, the rest off"""
    sources = ["Vdd vdd 0 {vdd}", "Vss vss 0 0"]
    for port in ports:
        if re.fullmatch(r"g[pn]\d+_\d|r[pn]\d", port):
            sources.append(f"V{port} {port} 0 {'{vdd}' if port[1] == 'p' else '0'}")
        elif port in ("pad", "zq", "mid"):
            sources.append(f"V{port} {port} 0 {{vdd/2}}")
        elif port not in ("vdd", "vss"):
            raise BenchError(f"{BENCH}: unknown port {port} of ludvane_core")
    control = list(CONTROL)
    for role, gate in (("slice", f"g{{kind}}{slice_number}_{{k}}"), ("replica", "r{kind}{k}")):
        for half in ("up", "down"):
            for label, code in codes[half].items():
                control += [f"let point = {code}", *code_lines(half, "point", gate), "op"]
                if role == "slice":
                    control += ["let current = i(vpad)", f"echo plain slice {half} {label} $&point $&half_supply $&current"]
                elif half == "up":
                    control += ["let current = i(vzq)", f"echo plain zq {half} {label} $&point $&half_supply $&current",
                                "let current = i(vmid)", f"echo plain copy {half} {label} $&point $&half_supply $&current"]
                else:
                    control += ["let current = i(vmid)", f"echo plain pd {half} {label} $&point $&half_supply $&current"]
            # Turn the group off again
            for k in range(7):
                control += [f"alter v{gate.format(kind='p', k=k)} dc = $&supply",
                            f"alter v{gate.format(kind='n', k=k)} dc = 0"]
    return "\n".join([
        "Ludvane core wiring, the core's signed-off netlist",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        ".options num_threads=1 klu",
        *sources,
        f"Xcore {' '.join(ports)} ludvane_core",
        ".control", *control, ".endc", ".end", ""])


def ngspice(folder, name):
    """one ngspice run; its echoed lines, or a BenchError on any error"""
    log = run(["ngspice", "-b", "deck.sp"], folder, name)
    errors = [line for line in log.splitlines() if re.match(r"\s*(Error|ERROR)", line) or "timestep too small" in line]
    if errors:
        raise BenchError(f"{BENCH}: ngspice reported '{errors[0].strip()}' in {name}")
    return log


def simulate(env, workdir, role, wired, factor, trims):
    """{(half, label): (code, wired ohm)}, the trims and the 6 dB points"""
    folder = workdir / role
    folder.mkdir(exist_ok=True)
    (folder / "wired.cir").write_text(wired.text("column_wired", factor, postsim=True))
    (folder / "deck.sp").write_text(column_deck(env, role, wired.ports, trims))
    log = ngspice(folder, f"{role}_ngspice")
    points, found_trims, em_points = {}, {}, {}
    for line in log.splitlines():
        words = line.split()
        if words[:1] == ["trim"]:
            found_trims[words[1]] = int(round(float(words[2])))
            print(f"{BENCH}: {role} pulling {words[1]}: trim code {found_trims[words[1]]}"
                  f" ({float(words[3]):.1f} and {float(words[4]):.1f} ohm at the codes either side of 600 ohm)")
        elif words[:1] == ["point"]:
            half, label, code, pad, current = words[1], words[2], *map(float, words[3:6])
            points[(half, label)] = (int(round(code)), forced_ohm(half, 2 * pad, pad, current))
        elif words[:1] == ["em"]:
            em_points[words[1]] = (int(round(float(words[2]))), float(words[3]), float(words[4]))
    wanted = {(half, label) for half in HALVES[role] for label in ("zero", "trim", "full")}
    if set(points) != wanted or set(em_points) != set(HALVES[role]):
        raise BenchError(f"{BENCH}: the {role} column's run printed {sorted(points)} and {sorted(em_points)}")
    if role == "slice" and set(found_trims) != set(HALVES[role]):
        raise BenchError(f"{BENCH}: the slice's trim search printed no code")
    return points, found_trims or trims, em_points, folder


def plain_points(env, workdir, slice_number, codes):
    """{(role, half, label): ohm} of the signed-off netlist"""
    netlist = Path(env["SIGNOFF_NETLIST"])
    heads = [line for line in Netlist.joined(netlist) if line.lower().startswith(".subckt ludvane_core ")]
    if len(heads) != 1:
        raise BenchError(f"{BENCH}: {netlist} holds no single ludvane_core")
    folder = workdir / "core"
    folder.mkdir(exist_ok=True)
    (folder / "deck.sp").write_text(core_deck(env, heads[0].split()[2:], slice_number, codes))
    plain = {}
    for line in ngspice(folder, "core_ngspice").splitlines():
        words = line.split()
        if words[:1] == ["plain"]:
            role, half, label, code, pad, current = words[1], words[2], words[3], *map(float, words[4:7])
            plain[(role, half, label)] = forced_ohm(half, 2 * pad, pad, current)
    wanted = {(role, half, label) for role, halves in HALVES.items() for half in halves for label in ("zero", "trim", "full")}
    if not wanted <= set(plain):
        raise BenchError(f"{BENCH}: the core's run lacks {sorted(wanted - set(plain))}")
    return plain


def main():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_PROCESS"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{BENCH}: not run by signoff, {', '.join(missing)} unset")
    env = {name: os.environ[name] for name in names}
    workdir = Path(env["SIGNOFF_DIR"])
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    if not GDS.is_file():
        raise BenchError(f"{BENCH}: no {GDS.relative_to(ROOT)}, run make core-layout")

    # Extraction style and temperature
    # The slow corners take the kit's high-resistance style, whose cuts are the process
    # specification's maxima (Via1 to Via4 20 ohm, TopVia1 4 ohm, TopVia2 2.2 ohm) and whose metals
    # and contacts are at their high ends too. Magic's values hold at room temperature. Above it every
    # wiring resistor takes 3.5e-3/K, the process specification's coefficient for Metal2 to Metal5
    # (Metal1 3.4e-3, the top metals 3.7e-3 and 3.8e-3; it gives none for cuts, which take the same).
    # Below it none, which leaves the cold corners at room temperature.
    slow = env["SIGNOFF_PROCESS"] == "ss"
    style = "ngspice(hrhc)" if slow else "ngspice()"
    factor = temperature_factor(env["SIGNOFF_TEMP"])
    print(f"{BENCH}: extraction style {style}, wiring resistance times {factor:.3f} at {env['SIGNOFF_TEMP']} C")

    # Clip the columns and extract them
    python = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
    run([python, str(ROOT / "layout/clip_column.py"), str(GDS), str(workdir)], workdir, "clip")
    geometry = {role: json.loads((workdir / f"{role}.json").read_text()) for role in HALVES}
    columns = " ".join(f"{role}:{geometry[role]['cell']}" for role in HALVES)
    magic = ["magic", "-dnull", "-noconsole", "-rcfile", f"{pdk}/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc",
             str(ROOT / "layout/extract_column.tcl")]
    log = run(magic, workdir, "extract", env={**os.environ, "COLUMNS": columns, "STYLE": style})
    for role in HALVES:
        if f"extract_column: wrote {role}_wired.spice" not in log:
            raise BenchError(f"{BENCH}: Magic wrote no extraction of the {role} column")
    extraction = {role: Netlist(workdir / f"{role}_wired.spice") for role in HALVES}

    # Simulate the wired slice first, for its trims
    results, trims = {}, {}
    for role in HALVES:
        points, found, em_points, folder = simulate(env, workdir, role, extraction[role], factor, trims)
        if role == "slice":
            trims = found
        results[role] = (points, em_points, folder)

    # Series wiring: wired column minus the signed-off netlist, at each half and code
    codes = {half: {label: code for (which, label), (code, _) in results["slice"][0].items() if which == half}
             for half in ("up", "down")}
    plain = plain_points(env, workdir, geometry["slice"]["slice"], codes)
    series = {}
    for role, (points, _, _) in results.items():
        for (half, label), (code, wired) in sorted(points.items()):
            value = wired - plain[(role, half, label)]
            series[(role, half, label)] = value
            print(f"{BENCH}: {role} pulling {half} at code {code}: {wired:.2f} ohm wired,"
                  f" {plain[(role, half, label)]:.2f} ohm in the signed-off netlist, series {value:.3f} ohm")
    slice_series = max(value for (role, _, _), value in series.items() if role == "slice")
    differences = [(series[(role, half, label)] - series[("slice", half, label)], role, half, label)
                   for (role, half, label) in series if role != "slice"]
    difference = max(differences, key=lambda item: abs(item[0]))
    print(f"{BENCH}: worst replica difference: {difference[1]} pulling {difference[2]} at the {difference[3]} code")

    # Current a cut and a um at the 6 dB setting's levels, every column at the slice's trim
    # The replica's columns take the same levels, more than the VDD/2 of a calibration.
    worst, gate_current = (0.0, "nothing"), 0.0
    for role, (_, em_points, folder) in results.items():
        wired = extraction[role]
        column = Column(wired, read_positions(workdir / f"{geometry[role]['cell']}.res.ext"), geometry[role], style)
        outer = {node: f"xwired.{node}" for _, a, b, _ in wired.resistors for node in (a, b)}
        outer.update({port: port for port in wired.ports})
        outer[PAD[role]] = "pw"
        for half, (code, level, current) in em_points.items():
            found, gate = column.em(read_voltages(folder / f"em_{half}.txt"), outer, factor)
            gate_current = max(gate_current, gate)
            print(f"{BENCH}: {role} pulling {half} at code {code}, pad at {level:.3f} V, {abs(current) * 1e3:.3f} mA:"
                  f" worst {found[0][0]:.3f} of the limit, {found[0][1]}")
            for ratio, what in found[1:3]:
                print(f"{BENCH}:   then {ratio:.3f}, {what}")
            print(f"{BENCH}:   {column.judged} resistors judged as straight metal, {column.skipped} holding vias"
                  f" or spreading over a plate left to the via arrays")
            worst = max(worst, found[0][:2], key=lambda item: item[0])
    print(f"{BENCH}: the gates' resistors carry {gate_current:.3g} A at most, so their poly adds nothing at DC")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    seconds = usage.ru_utime + usage.ru_stime + own.ru_utime + own.ru_stime
    print(f"trim_code_up = {trims['up']}")
    print(f"trim_code_down = {trims['down']}")
    print(f"series_ohm = {slice_series:.4f}")
    print(f"replica_diff_ohm = {difference[0]:.4f}")
    print(f"em_ratio = {worst[0]:.4f}")
    print(f"cpu_seconds = {seconds:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError) as error:
        print(error, file=sys.stderr)
        sys.exit(1)
