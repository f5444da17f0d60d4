#!/usr/bin/env python3
"""Ludvane datasheet plots"""

import argparse
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bench.ludvane_bench import NOMINAL_DB  # noqa: E402
from bench.model import EYE_TDATA  # noqa: E402
from bench.return_loss import BLOCK_F  # noqa: E402
from bench.whole_post import COUNT, DELAY_RANGE, PREAMBLE, data_start  # noqa: E402
from measure import slice_fit as fit  # noqa: E402
from measure.errors import MeasureError  # noqa: E402
from measure.eye import find_start, measure_eye  # noqa: E402
from measure.pattern import prbs7, read_bits  # noqa: E402
from measure.return_loss import differential_return_loss  # noqa: E402
from measure.wrdata import read_wrdata  # noqa: E402
from tools.record import RUNS  # noqa: E402

CORNERS = ["typical", "slow_hot", "slow_cold", "fast_cold"]
UI = 250e-12
LIMITS = ROOT / "signoff/ludvane.limits.toml"
# the return loss bench sweeps up to 2 GHz, the band of its limit
RL_BAND = 2e9
# PNG palette size: the plots are lines on white, and 64 colours keep each file well under 80 kB
COLOURS = 64


class PlotError(Exception):
    pass


def shown(path):
    path = Path(path)
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def need(path, make):
    if not path.exists():
        raise PlotError(f"{shown(path)} is missing (made by `{make}`)")
    return path


def save(figure, output):
    figure.tight_layout()
    figure.canvas.draw()
    image = Image.fromarray(np.asarray(figure.canvas.buffer_rgba())).convert("RGB")
    plt.close(figure)
    image.quantize(colors=COLOURS).save(output, optimize=True)
    print(f"plots: wrote {output.relative_to(ROOT)} ({output.stat().st_size / 1e3:.0f} kB)")


def limits():
    return tomllib.loads(LIMITS.read_text())


def corner_vdd(corner):
    found = [row["vdd"] for row in limits()["corner"] if row["name"] == corner]
    if not found:
        raise PlotError(f"{LIMITS.relative_to(ROOT)} defines no corner {corner}")
    return float(found[0])


def describe(folder):
    """(run that made a run folder, its configuration file or None, bench name)"""
    parts = folder.resolve().relative_to(ROOT).parts if folder.resolve().is_relative_to(ROOT) else folder.parts

    # name a folder that tools/record.py kept
    if parts[:2] == ("build", "records") and len(parts) >= 3 and parts[2] in RUNS:
        config, bench = RUNS[parts[2]][:2]
        return f"tools/record.py {parts[2]}", ROOT / config, bench

    # name a signoff run or sim: build/signoff/<config stem>[.sim.<bench>]/spec/<bench>/<corner>
    if parts[:2] == ("build", "signoff") and "spec" in parts:
        bench = parts[parts.index("spec") + 1]
        stem, _, sim = parts[2].partition(".sim.")
        configs = [path for path in (ROOT / "signoff" / f"{stem}.toml", ROOT / "records" / f"{stem}.toml")
                   if path.exists()]
        config = configs[0] if configs else None
        name = config.relative_to(ROOT) if config else f"{stem}.toml"
        return (f"signoff sim {name} {bench}" if sim else f"signoff run {name}"), config, bench

    # name any other run folder by its path
    if "spec" in parts:
        index = parts.index("spec")
        return "/".join(parts[:index]), None, parts[index + 1]
    return "/".join(parts), None, None


def core_view(folder):
    """how a bench's cells held the output core, from the cells file that signoff wrote"""
    cells = need(folder / "cells.spice", "the run of this bench")
    if re.search(r"^\*\s*ludvane_core, extracted", cells.read_text(), re.M):
        return "extracted core, rest schematic"
    return "schematic"


def slice_sweep(output):
    """resistance of one slice over the code, both halves, every corner"""
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for corner in CORNERS:
        path = need(ROOT / "build/records/slice_sweep" / corner / "slice_sweep.txt", "make slice-sweep")
        _, (pullup, pulldown) = read_wrdata(path, 2)
        codes = np.arange(len(pullup))
        line, = axes.plot(codes, pullup, label=f"{corner} pull-up")
        axes.plot(codes, pulldown, linestyle="--", color=line.get_color(), label=f"{corner} pull-down")
    axes.axhline(600, color="black", linewidth=0.8)
    axes.set_xlabel("code")
    axes.set_ylabel("slice resistance (ohm)")
    axes.set_title("One slice, pad forced to VDD/2 (schematic, make slice-sweep)", fontsize=9)
    axes.set_xlim(0, 63)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=6, ncol=2)
    save(figure, output)


def fold(axes, time, voltage, start, phase, count, **style):
    """draw each bit two UI wide, the best phase in the middle"""
    offset = start + (phase - 1.0) * UI
    grid = np.linspace(0, 2 * UI, 400)
    for bit in range(count):
        axes.plot(grid * 1e12, 1e3 * np.interp(offset + bit * UI + grid, time, voltage), **style)
    axes.axhline(0, color="black", linewidth=0.6)
    axes.axvline(UI * 1e12, color="black", linewidth=0.6, linestyle=":")
    axes.set_xlim(0, 2 * UI * 1e12)
    axes.set_xlabel("time (ps)")
    axes.set_ylabel("far-end differential (mV)")
    axes.grid(True, linewidth=0.3)


def note(axes, result):
    axes.text(0.01, 0.98, f"eye {result.height_mv:.0f} mV by {result.width_ui:.3f} UI",
              transform=axes.transAxes, fontsize=7, va="top",
              bbox={"facecolor": "white", "edgecolor": "none", "pad": 1.5})


def whole_setting(deck):
    """de-emphasis setting from the kit buffers that drive deemph1 and deemph0"""
    levels = {}
    for bit in (1, 0):
        found = re.search(rf"^Xbde{bit}\s+\S+\s+(\S+)", deck, re.M | re.I)
        if not found or found.group(1).lower() not in ("vdd", "vss", "0"):
            raise PlotError(f"the whole deck ties deemph{bit} to no rail that can be read")
        levels[bit] = found.group(1).lower() == "vdd"
    return 2 * levels[1] + levels[0]


def whole_eye(run_dir, output):
    """far-end eye of the whole circuit, measured as its post step measures it"""
    run_dir = Path(run_dir)
    corner = run_dir.name
    if corner not in CORNERS:
        raise PlotError(f"{shown(run_dir)}: the folder's name is not a corner ({', '.join(CORNERS)})")
    far = need(run_dir / "far.txt", "make signoff")
    deck = need(run_dir / "run.sp", "make signoff")
    run, _, bench = describe(run_dir)
    view = core_view(run_dir)
    setting = whole_setting(deck.read_text())
    print(f"plots: whole eye from {shown(run_dir)}")

    # line the far end up with the measured bits and find the best phase
    time, (voltage,) = read_wrdata(far, 1)
    bits = read_bits(ROOT / "bench/lib/ludvane_prbs7.spice")[PREAMBLE:PREAMBLE + COUNT]
    first = data_start(deck) + PREAMBLE * UI
    start = find_start(time, voltage, UI, bits, first + DELAY_RANGE[0], first + DELAY_RANGE[1])
    result = measure_eye(time, voltage, UI, start, COUNT, bits)
    print(f"plots: {corner}: first measured bit at {start * 1e9:.3f} ns, eye {result.height_mv:.1f} mV by "
          f"{result.width_ui:.4f} UI at phase {result.phase_ui:.3f} UI")

    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    fold(axes, time, voltage, start, result.phase_ui, COUNT, color="tab:blue", linewidth=0.4, alpha=0.5)
    note(axes, result)
    axes.set_title(f"Far-end eye through package and line, {COUNT} PRBS7 bits at {NOMINAL_DB[setting]:.0f} dB, "
                   f"{corner}\n{run}, {bench} bench: {view}", fontsize=9)
    save(figure, output)


def return_loss(folder, output):
    """differential return loss over the band, the worst setting of each corner"""
    folder = Path(folder)
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for corner in CORNERS:
        run_dir = folder / corner
        tables = sorted(need(run_dir, "make signoff").glob("rl_*_*.txt"))
        if not tables:
            raise PlotError(f"{shown(run_dir)}: holds no rl_*_*.txt (made by `make signoff`)")
        run, _, bench = describe(run_dir)
        view = core_view(run_dir)

        # take Sdd11 of each setting and state one frequency at a time, through the bench's own measurement
        curves = []
        for table in tables:
            key = table.stem[len("rl_"):]
            frequency, (z11, z21, z12, z22) = read_wrdata(table, 4, complex_values=True)
            # remove the bench's blocking capacitors, as the bench does
            block = 1 / (2j * np.pi * frequency * BLOCK_F)
            impedance = np.stack([np.stack([z11 - block, z12], axis=-1), np.stack([z21, z22 - block], axis=-1)],
                                 axis=-2)
            loss = np.array([differential_return_loss(frequency[index:index + 1], impedance[index:index + 1],
                                                      fmax=frequency[index])[0]
                             for index in range(frequency.size)])
            worst, where = differential_return_loss(frequency, impedance, fmax=RL_BAND)
            curves.append((worst, where, key, frequency, loss))
            print(f"plots: {corner}: setting {key.replace('_', ', state ')}, worst {worst:.2f} dB at "
                  f"{where / 1e9:.3f} GHz")

        # keep the worst setting
        worst, where, key, frequency, loss = min(curves, key=lambda curve: curve[0])
        setting, state = key.split("_")
        axes.plot(frequency / 1e9, loss, label=f"{corner}: setting {setting} ({NOMINAL_DB[int(setting)]:.0f} dB), "
                  f"state {state}, {worst:.1f} dB at {where / 1e9:.2f} GHz")

    # draw the limit
    minimum = [row["min"] for row in limits()["spec"] if row["name"] == "return_loss"]
    if len(minimum) != 1:
        raise PlotError(f"{LIMITS.relative_to(ROOT)} holds {len(minimum)} return_loss rows, not one")
    axes.plot([0, RL_BAND / 1e9], [minimum[0]] * 2, color="black", linewidth=1.2,
              label=f"limit, {minimum[0]:g} dB to {RL_BAND / 1e9:g} GHz")
    axes.set_xlim(0, RL_BAND / 1e9)
    axes.set_ylim(0, None)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("differential return loss (dB)")
    axes.set_title(f"Differential return loss at the pads, worst setting of each corner\n{run}, {bench} bench: "
                   f"{view}", fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=6, loc="lower left")
    save(figure, output)


def code_sweep(folder, output):
    """one slice's resistance at VDD/2 over the code, transistors against the Verilog-A model"""
    folder = Path(folder)
    figure, panels = plt.subplots(1, 2, figsize=(6.4, 3.6), dpi=100, sharey=True)
    for corner in CORNERS:
        run_dir = folder / corner
        run, _, bench = describe(run_dir)
        make = "make model-sweep"
        vdd = corner_vdd(corner)

        # read the columns as the model bench writes them
        code, (pad_up, _, _, _) = read_wrdata(need(run_dir / "model_sweep_pullup.txt", make), 4)
        code_down, (pad_down, _, _) = read_wrdata(need(run_dir / "model_sweep_pulldown.txt", make), 3)
        code_model, (up_half, _, down_half, _) = read_wrdata(need(run_dir / "model_halves.txt", make), 4)
        for scale in (code, code_down, code_model):
            if not np.allclose(scale, np.arange(fit.CODES)):
                raise PlotError(f"{shown(run_dir)}: a sweep gave {len(scale)} points, not codes 0 to {fit.CODES - 1}")

        # turn currents out of the pull-up and into the pull-down into resistance, the model's halves with the
        # half unit against the slice
        for axes, name, transistor, model in ((panels[0], "pull-up", pad_up, up_half),
                                             (panels[1], "pull-down", -pad_down, -down_half)):
            worst, rms = fit.sweep_errors((vdd / 2) / transistor, (vdd / 2) / model)
            print(f"plots: {corner}: {name}, model against transistors worst {worst:+.3f}%, RMS {rms:.3f}%")
            line, = axes.plot(code, (vdd / 2) / transistor, linewidth=1.0, label=corner)
            axes.plot(code[::3], ((vdd / 2) / model)[::3], linestyle="none", marker="o", markersize=2.2,
                      color=line.get_color())

    for axes, name in zip(panels, ("pull-up", "pull-down")):
        axes.axhline(600, color="black", linewidth=0.6)
        axes.set_xlim(0, fit.CODES - 1)
        axes.set_xlabel("code")
        axes.set_title(name, fontsize=8)
        axes.grid(True, linewidth=0.3)
    panels[0].set_ylabel("slice resistance at VDD/2 (ohm)")
    panels[0].plot([], [], color="grey", label="transistors")
    panels[0].plot([], [], color="grey", linestyle="none", marker="o", markersize=2.2, label="model")
    panels[0].legend(fontsize=6)
    figure.suptitle(f"One slice with its half unit, pad at VDD/2: schematic slice (lines), Verilog-A model (dots)\n"
                    f"{run}, {bench} bench", fontsize=9)
    save(figure, output)


def bench_option(config, bench, option, default):
    """an option of a command bench, from its command line in the configuration"""
    if config is None:
        raise PlotError(f"no configuration is known for bench {bench}, so its {option} cannot be read")
    rows = [row for row in tomllib.loads(config.read_text()).get("bench", []) if row.get("name") == bench]
    if len(rows) != 1 or "command" not in rows[0]:
        raise PlotError(f"{config.relative_to(ROOT)} holds no command bench {bench}")
    found = re.search(rf"{option}\s+(\d+)", rows[0]["command"])
    return int(found.group(1)) if found else default


def model_eye(run_dir, output):
    """the model's far-end eye over the record's PRBS7 periods, measured as the model bench measures it"""
    run_dir = Path(run_dir)
    corner = run_dir.name
    far = need(run_dir / "model_far.txt", "make model-prbs")
    run, config, bench = describe(run_dir)
    periods = bench_option(config, bench, "--periods", 1)
    setting = bench_option(config, bench, "--setting", 3)
    print(f"plots: model eye from {shown(run_dir)}")

    # Only the text files outlive a record's run, so the deck's data start is the model bench's own
    # constant unless the deck is still there.
    deck = run_dir / "model_eye.sp"
    first = (data_start(deck) if deck.exists() else EYE_TDATA) + PREAMBLE * UI
    bits = prbs7() * periods
    time, (voltage,) = read_wrdata(far, 1)
    start = find_start(time, voltage, UI, bits, first + DELAY_RANGE[0], first + DELAY_RANGE[1])
    result = measure_eye(time, voltage, UI, start, len(bits), bits)
    print(f"plots: {corner}: model, first measured bit at {start * 1e9:.3f} ns, eye {result.height_mv:.1f} mV by "
          f"{result.width_ui:.4f} UI at phase {result.phase_ui:.3f} UI")

    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    fold(axes, time, voltage, start, result.phase_ui, len(bits), color="tab:purple", linewidth=0.3, alpha=0.08)
    note(axes, result)
    axes.set_title(f"Far-end eye, {periods} PRBS7 periods ({len(bits)} bits) at {NOMINAL_DB[setting]:.0f} dB, "
                   f"{corner}\nVerilog-A model fitted at {corner}, pads, line; {run}", fontsize=9)
    save(figure, output)


def main():
    parser = argparse.ArgumentParser(description="draw the datasheet's plots from the last runs")
    parser.add_argument("--plots", nargs="+", choices=["sweep", "eye", "return-loss", "code-sweep", "model-eye"],
                        default=["sweep", "eye", "return-loss", "code-sweep", "model-eye"],
                        help="which plots to draw (default all)")
    parser.add_argument("--whole", nargs="+", type=Path,
                        default=[Path(f"build/signoff/ludvane/spec/whole/{corner}") for corner in ("typical",
                                                                                                  "slow_cold")],
                        help="run folders of the whole bench, each named by its corner; one plot each, "
                             "doc/eye_<corner>.png (default: the sign-off run at typical and slow_cold)")
    parser.add_argument("--return-loss", type=Path, default=Path("build/signoff/ludvane/spec/return_loss"),
                        help="folder of the return loss bench's corner folders")
    parser.add_argument("--code-sweep", type=Path, default=Path("build/records/model_sweep"),
                        help="folder of the model sweep's corner folders (default: as tools/record.py keeps them)")
    parser.add_argument("--model-eye", type=Path, default=Path("build/records/model_prbs_6db/typical"),
                        help="run folder of the model's long eye (default: as tools/record.py keeps it)")
    options = parser.parse_args()

    # list the plots asked for
    doc = ROOT / "doc"
    jobs = []
    if "sweep" in options.plots:
        jobs.append(("slice sweep", slice_sweep, (), doc / "slice_sweep.png"))
    if "eye" in options.plots:
        jobs += [(f"whole eye {run_dir.name}", whole_eye, (ROOT / run_dir,), doc / f"eye_{run_dir.name}.png")
                 for run_dir in options.whole]
    if "return-loss" in options.plots:
        jobs.append(("return loss", return_loss, (ROOT / options.return_loss,), doc / "return_loss.png"))
    if "code-sweep" in options.plots:
        jobs.append(("code sweep", code_sweep, (ROOT / options.code_sweep,), doc / "code_sweep.png"))
    if "model-eye" in options.plots:
        jobs.append(("model eye", model_eye, (ROOT / options.model_eye,), doc / "model_eye.png"))

    # draw each one, then fail if any could not be drawn
    failed = []
    for name, plot, arguments, output in jobs:
        try:
            plot(*arguments, output)
        except (PlotError, MeasureError) as error:
            print(f"plots: {name} not drawn: {error}", file=sys.stderr)
            failed.append(name)
    if failed:
        print(f"plots: {len(failed)} of {len(jobs)} plots not drawn: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
