"""Run-folder time report tests."""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TOOL = ROOT / "tools/run_times.py"


def folder(path, seconds, start=1_000_000.0):
    """a run folder whose files were written `seconds` apart"""
    path.mkdir(parents=True)
    for name, when in (("run.log.cmd", start), ("run.sp", start + 1), ("run.log", start + seconds)):
        (path / name).write_text("x")
        os.utime(path / name, (when, when))


def report(*arguments):
    result = subprocess.run([sys.executable, str(TOOL), *map(str, arguments)], capture_output=True, text=True)
    print(result.stdout + result.stderr)
    return result


# known answers, the larger bench first in both orders
def test_spans_add_up_per_bench(tmp_path):
    signoff = tmp_path / "ludvane"
    folder(signoff / "spec/whole/typical", 300)
    folder(signoff / "spec/whole/slow_hot", 500)
    folder(signoff / "spec/levels/typical", 40)
    folder(signoff / "faults/swap/run/spec/levels/typical", 30)
    result = report(signoff, "--total", 1000)
    assert result.returncode == 0
    lines = [line for line in result.stdout.splitlines() if " runs " in line]
    assert "800 s  80.0%     2 runs  ludvane whole" in lines[0]
    assert "40 s   4.0%     1 runs  ludvane levels" in lines[1]
    assert "30 s   3.0%     1 runs  ludvane fault swap: levels" in lines[2]
    assert "870 s" in result.stdout.splitlines()[-1]


def test_order_follows_the_time(tmp_path):
    signoff = tmp_path / "ludvane"
    folder(signoff / "spec/whole/typical", 20)
    folder(signoff / "spec/levels/typical", 60)
    lines = report(signoff).stdout.splitlines()
    assert "levels" in lines[1] and "whole" in lines[2]


# missing input
def test_missing_folder_fails(tmp_path):
    assert report(tmp_path / "nothing").returncode != 0


def test_folder_without_runs_fails(tmp_path):
    (tmp_path / "ludvane").mkdir()
    assert report(tmp_path / "ludvane").returncode != 0
