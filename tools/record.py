#!/usr/bin/env python3
"""Ludvane recorded runs"""

import argparse
import datetime
import re
import shutil
import subprocess
import sys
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
# figures summarised over the samples of a mismatch run
STATISTICS = {"resistance_mismatch": ["pullup_ohm", "pulldown_ohm", "code_p", "code_n"],
              "comparator_mismatch": ["offset_mv"]}
RUNS["apply_skew"] = (RECORDS, "apply_skew", "the twelve applied-code lines at a change from code 31 to 32 in both "
                      "halves, every bit changing: their spread in time", [],
                      ["slow_cold", "typical", "slow_hot", "fast_cold"], 0)
RUNS["whole_crossing"] = (CROSSINGS, "whole", "the whole circuit at the fast, hot and low-supply crossing", [],
                          ["fast_hot_low"], 0)
for bench in ("slice_sweep", "comparator", "resistance", "levels", "drive"):
    RUNS[f"crossing_{bench}"] = (CROSSINGS, bench, f"the {bench} bench at the corner crossings", [],
                                 CROSSING_CORNERS, 0)


def sample_statistics(folder, corner, figures):
    """mean, sigma, lowest and highest of each figure over the mismatch samples of one corner"""
    values = {name: [] for name in figures}
    samples = sorted(folder.glob(f"{corner}_sample_*"))
    for sample in samples:
        logs = [log for log in (sample / "command.log", sample / "run.log") if log.exists()]
        if not logs:
            raise SystemExit(f"record: {sample} holds no log")
        text = logs[0].read_text()
        for name in figures:
            found = re.findall(rf"^{name}\s*=\s*(\S+)", text, re.M)
            if not found:
                raise SystemExit(f"record: {sample} printed no {name}")
            values[name] += [float(value) for value in found]
    lines = [f"{corner}: {len(samples)} samples"]
    for name, numbers in values.items():
        numbers = np.array(numbers)
        lines.append(f"  {name}: mean {numbers.mean():.3f}, sigma {numbers.std(ddof=1):.3f}, "
                     f"lowest {numbers.min():.3f}, highest {numbers.max():.3f} ({numbers.size} values)")
    return lines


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
        folder = ROOT / "build" / "signoff" / f"{Path(config).stem}.sim.{bench}" / "spec" / bench
        for data in folder.glob(f"{corner}*/*.txt"):
            shutil.copy(data, keep / data.name)
        if samples:
            lines += sample_statistics(folder, corner, STATISTICS[options.run]) + [""]
            print("\n".join(lines[-len(STATISTICS[options.run]) - 2:]), flush=True)
    (ROOT / "records" / f"{options.run}.txt").write_text("\n".join(lines))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
