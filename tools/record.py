#!/usr/bin/env python3
"""Ludvane recorded runs"""

import argparse
import datetime
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
RECORDS = "records/records.toml"
CROSSINGS = "records/crossings.toml"
CROSSING_CORNERS = ["fast_hot_low", "ss_rppd_bcs", "ff_rppd_wcs"]

# configuration, bench, what the run shows, the parameters it sets, its corners, and its mismatch samples
RUNS = {
    "slice_sweep": (RECORDS, "slice_sweep", "one slice, pad forced to VDD/2: resistance at codes 0, 32 and 63 "
                    "and the code that gives 600 ohm, for each half", [],
                    ["typical", "slow_hot", "slow_cold", "fast_cold"], 0),
    "whole_zq_open": (RECORDS, "whole_zq", "whole circuit with zq open (1 Mohm): cal_err must rise and the "
                      "reset codes stay", ["zq_ohm=1e6"], ["typical"], 0),
    "whole_zq_short": (RECORDS, "whole_zq", "whole circuit with zq shorted (1 ohm): cal_err must rise and the "
                       "reset codes stay", ["zq_ohm=1"], ["typical"], 0),
    "whole_apply_midstream": (RECORDS, "whole_apply", "whole circuit with the data running through the apply "
                              "edge: the far-end eye around the apply", ["tdata=210n"], ["typical"], 0),
}
RUNS["resistance_mismatch"] = (RECORDS, "resistance", "trimmed resistance over 200 fixed-seed mismatch samples of the "
                               "comparator, replica and slices", [], ["typical", "fast_cold"], 200)
RUNS["comparator_mismatch"] = (RECORDS, "comparator", "comparator offset over 200 fixed-seed mismatch samples", [],
                               ["typical"], 200)
RUNS["comparator_noise"] = (RECORDS, "comparator_noise", "comparator input-referred noise, an estimate: .noise on a "
                            "copy of the input pair and tail at the start of evaluation, fed by the real zq network, "
                            "selector and divider, integrated up to 1/(2 t_int) of the real comparator", [],
                            ["typical", "slow_hot", "slow_cold", "fast_cold"], 0)
RUNS["branch_one_half"] = (RECORDS, "branch", "bit 3 or bit 5 of the code in one half alone: each half's pull-up and "
                           "pull-down at both pads, forced to VDD/2, against the same code in both halves or neither "
                           "(bit 5 runs the 32-unit legs' taper branch, bit 3 the 8-unit legs' chain)", [], ["typical", "slow_hot", "slow_cold", "fast_cold"], 0)
RUNS["branch_apply"] = (RECORDS, "branch_apply", "an apply edge from code 20 to 40 in both halves, which needs the taper "
                        "branch, with the data low and the trial code already at 40: the enable's lowest level, the "
                        "new pull-up legs' gates (which must stay off) and the new pull-down legs against the main path",
                        [], ["typical", "slow_hot", "slow_cold", "fast_cold"], 0)
RUNS["power_floor"] = (RECORDS, "power_floor", "the power bench's nine pairs with every leg gate driven by an ideal "
                       "40 ps edge from the pair's own supply: the slices' gate charge over the trim and 4 codes each "
                       "way", [], ["typical"], 0)
# figures summarised over the samples of a mismatch run
STATISTICS = {"resistance_mismatch": ["pullup_ohm", "pulldown_ohm", "code_p", "code_n"],
              "comparator_mismatch": ["offset_mv"]}
RUNS["apply_skew"] = (RECORDS, "apply_skew", "the twelve applied-code lines at a change from code 31 to 32 in both "
                      "halves and back, every bit changing: their spread in time", [],
                      ["slow_cold", "typical", "slow_hot", "fast_cold"], 0)
RUNS["whole_crossing"] = (CROSSINGS, "whole", "the whole circuit at the fast, hot and low-supply crossing", [],
                          ["fast_hot_low"], 0)
for bench in ("slice_sweep", "comparator", "comparator_timing", "resistance", "levels", "drive"):
    RUNS[f"crossing_{bench}"] = (CROSSINGS, bench, f"the {bench} bench at the corner crossings", [],
                                 CROSSING_CORNERS, 0)


# the Verilog-A model, fitted at each corner by its own bench
MODEL_CORNERS = ["typical", "slow_hot", "slow_cold", "fast_cold"]
RUNS["model_prbs_6db"] = (RECORDS, "model_prbs_6db", "the model, 16 PRBS7 periods (2032 bits) at 6 dB through the line: "
                          "eye height and width", [], MODEL_CORNERS, 0)
RUNS["model_prbs_0db"] = (RECORDS, "model_prbs_0db", "the model, 16 PRBS7 periods (2032 bits) at 0 dB through the line: "
                          "eye height and width", [], MODEL_CORNERS, 0)
RUNS["model_sweep"] = (RECORDS, "model_sweep", "the model's replica halves over all 64 codes, with and without the half "
                       "unit, against the transistor sweeps of the slice and the replica at VDD/2: worst and RMS error",
                       [], MODEL_CORNERS, 0)
RUNS["model_parameters"] = (RECORDS, "model", "the model's parameters as its bench fits them at each corner, also "
                            "written to records/model_parameters.toml", [], MODEL_CORNERS, 0)

# figures that signoff's one-line summary leaves off, read from the run's own log
SUMMARY = {"apply_skew": ("run.log", ["skew_p_ps", "skew_n_ps", "skew_ps"]),
           "crossing_drive": ("post.log", ["edge_ps", "jitter_ps", "jitter_both_ps"]),
           "whole_crossing": ("post.log", ["eye_height_mv", "eye_width_ui", "cm_ripple_mv", "pad_rise_ps",
                                           "pad_fall_ps", "supply_droop_mv", "devices", "accepted_timepoints",
                                           "cpu_seconds"])}
SUMMARY.update({name: ("command.log", ["eye_height_mv", "eye_width_ui", "code_p", "code_n", "cpu_seconds"])
                for name in ("model_prbs_6db", "model_prbs_0db")})
SUMMARY["whole_apply_midstream"] = ("post.log", ["eye_height_mv", "eye_width_ui"])
SUMMARY["branch_one_half"] = ("command.log", ["pullup_base_ohm", "pullup_bit3_alone_ohm", "pullup_bit5_alone_ohm",
                                               "pulldown_base_ohm", "pulldown_bit3_alone_ohm",
                                               "pulldown_bit5_alone_ohm", "worst_change_ohm"])
SUMMARY["branch_apply"] = ("run.log", ["branch_en_lowest_v", "gp6_lowest_v", "gp4_lowest_v", "gn6_late_ps",
                                        "gn4_late_ps"])
SUMMARY["model_sweep"] = ("command.log", ["pullup_worst_pct", "pullup_rms_pct", "pulldown_worst_pct",
                                          "pulldown_rms_pct"])


def summary(log, corner, figures):
    """the named figures as the bench printed them in one corner's log"""
    text = log.read_text()
    found = []
    for name in figures:
        values = re.findall(rf"^{name}\s*=\s*(\S+)", text, re.M)
        if not values:
            raise SystemExit(f"record: {log} prints no {name}")
        found.append(f"{name} = {float(values[-1]):.4g}")
    return [f"{corner}: " + ", ".join(found)]


def sample_statistics(folder, corner, figures):
    """mean, sigma, lowest and highest of each figure over the mismatch samples of one corner"""
    values = {name: [] for name in figures}
    samples = sorted(folder.glob(f"{corner}_sample_*"))
    if not samples:
        raise SystemExit(f"record: {folder} holds no samples of {corner}")
    misses = []
    for sample in samples:
        logs = [log for log in (sample / "command.log", sample / "run.log") if log.exists()]
        if not logs:
            raise SystemExit(f"record: {sample} holds no log")
        text = logs[0].read_text()
        found = {name: re.findall(rf"^{name}\s*=\s*(\S+)", text, re.M) for name in figures}

        # keep a sample that printed no figure as a listed miss, out of the statistics
        if not all(found.values()):
            lacking = ", ".join(name for name, numbers in found.items() if not numbers)
            misses.append(f"  miss: {sample.name} printed no {lacking} (see the corner's output above)")
            continue
        for name in figures:
            values[name] += [float(value) for value in found[name]]
    lines = [f"{corner}: {len(samples)} samples, {len(misses)} of them missed"] + misses
    for name, numbers in values.items():
        numbers = np.array(numbers)
        lines.append(f"  {name}: mean {numbers.mean():.3f}, sigma {numbers.std(ddof=1):.3f}, "
                     f"lowest {numbers.min():.3f}, highest {numbers.max():.3f} ({numbers.size} values)")
    return lines


def model_parameters(corners):
    """the fitted parameters that each corner's run kept, as one TOML file for the record"""
    limits = tomllib.loads((ROOT / "signoff/ludvane.limits.toml").read_text())
    conditions = {corner["name"]: corner for corner in limits["corner"]}
    lines = [f"# Made by `python3 tools/record.py model_parameters` on {datetime.date.today()}: the Verilog-A model's "
             "parameters as the model",
             "# bench fitted them to the transistors at each corner. Units are the model's own (ohm, S, V, s, F).",
             "# code_p and code_n are the codes that the search reaches on the transistor sweeps of the replica."]
    for corner in corners:
        kept = ROOT / "build" / "records" / "model_parameters" / corner / "model_parameters.txt"
        if not kept.exists():
            raise SystemExit(f"record: {kept} is missing, so {corner} gave no parameters")
        found = re.findall(r"^(\w+) = (\S+)$", kept.read_text(), re.M)
        if not found:
            raise SystemExit(f"record: {kept} holds no parameters")
        lines += ["", f"[{corner}]", f"process = \"{conditions[corner]['process']}\"",
                  f"vdd = {conditions[corner]['vdd']}", f"temp = {conditions[corner]['temp']}"]
        lines += [f"{name} = {int(value) if name.startswith('code') else float(value)!r}" for name, value in found]
    (ROOT / "records" / "model_parameters.toml").write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description="run a recorded bench and keep what it prints")
    parser.add_argument("run", choices=sorted(RUNS))
    parser.add_argument("--corners", nargs="+", help="default: the run's own corners")
    parser.add_argument("-j", dest="cores", type=int, default=2, help="cores for signoff sim (default 2)")
    options = parser.parse_args()
    config, bench, about, params, corners, samples = RUNS[options.run]

    lines = [f"{options.run}: {about}",
             f"Made by `python3 tools/record.py {options.run}` on {datetime.date.today()}. The last line of each "
             "corner's output names the blocks simulated as schematics; ludvane_core, where a bench holds it, is its "
             "merged extraction.", ""]
    failed = False
    folder = ROOT / "build" / "signoff" / f"{Path(config).stem}.sim.{bench}" / "spec" / bench
    for corner in options.corners or corners:
        command = ["signoff", "sim", config, bench, "--corner", corner, "--samples", str(samples),
                   "-j", str(options.cores)]
        if params:
            command += ["--at", ",".join(params)]
        print(f"record: {' '.join(command)}", flush=True)
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        output = (result.stdout + result.stderr).strip()
        print(output, flush=True)
        lines += [f"{corner}:", output, ""]
        failed |= result.returncode != 0

        # keep the data files for the plots, outside the repository
        keep = ROOT / "build" / "records" / options.run / corner
        keep.mkdir(parents=True, exist_ok=True)
        for data in folder.glob(f"{corner}*/*.txt"):
            shutil.copy(data, keep / data.name)
        if options.run in SUMMARY:
            log, figures = SUMMARY[options.run]
            # a run with parameters keeps them in its folder's name
            runs = [run for run in folder.glob(f"{corner}*") if run.is_dir() and "_sample_" not in run.name]
            if len(runs) != 1:
                raise SystemExit(f"record: {folder} holds {len(runs)} plain runs of {corner}")
            lines += summary(runs[0] / log, corner, figures) + [""]
        if samples:
            lines += sample_statistics(folder, corner, STATISTICS[options.run]) + [""]
            print("\n".join(lines[lines.index(f"{corner}:") + 3:]), flush=True)
    (ROOT / "records" / f"{options.run}.txt").write_text("\n".join(lines))
    if options.run == "model_parameters" and not failed:
        model_parameters(options.corners or corners)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
