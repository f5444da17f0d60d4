"""Bench CPU time report tests."""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TOOL = ROOT / "tools/run_times.py"


def deck_run(path, seconds):
    """a deck's run folder whose ngspice printed its analyses' CPU time"""
    path.mkdir(parents=True)
    (path / "run.log.cmd").write_text("ngspice -b run.sp")
    (path / "run.log").write_text(f"Transient analysis time = 1\nTotal analysis time (seconds) = {seconds}\n")


def command_run(path, seconds):
    """a command bench's run folder, with a simulation log that must not count twice"""
    path.mkdir(parents=True)
    (path / "command.log.cmd").write_text("python3 bench/x.py")
    (path / "command.log").write_text(f"x: search took 5.0 CPU seconds\ncpu_seconds = {seconds}\n")
    (path / "search.log").write_text("Total analysis time (seconds) = 999\n")


def report(*arguments):
    result = subprocess.run([sys.executable, str(TOOL), *map(str, arguments)], capture_output=True, text=True)
    print(result.stdout + result.stderr)
    return result


# known answers, the larger bench first in both orders
def test_cpu_adds_up_per_bench(tmp_path):
    signoff = tmp_path / "ludvane"
    deck_run(signoff / "spec/whole/typical", 300)
    deck_run(signoff / "spec/whole/slow_hot", 5e2)
    command_run(signoff / "spec/levels/typical", 40)
    command_run(signoff / "faults/swap/run/spec/levels/typical", 30)
    (signoff / "cells/x").mkdir(parents=True)
    (signoff / "cells/x/extract.log.cmd").write_text("magic")
    result = report(signoff, "--total", 1000)
    assert result.returncode == 0
    lines = [line for line in result.stdout.splitlines() if " runs " in line]
    assert "800 s  80.0%     2 runs  ludvane whole" in lines[0]
    assert "40 s   4.0%     1 runs  ludvane levels" in lines[1]
    assert "30 s   3.0%     1 runs  ludvane fault swap: levels" in lines[2]
    assert len(lines) == 3
    assert "870 s  87.0%" in result.stdout.splitlines()[-1]


def test_order_follows_the_time(tmp_path):
    signoff = tmp_path / "ludvane"
    deck_run(signoff / "spec/whole/typical", 20)
    command_run(signoff / "spec/levels/typical", 60)
    lines = report(signoff).stdout.splitlines()
    assert "levels" in lines[1] and "whole" in lines[2]


# missing or garbled input
def test_missing_folder_fails(tmp_path):
    assert report(tmp_path / "nothing").returncode != 0


def test_folder_without_runs_fails(tmp_path):
    (tmp_path / "ludvane").mkdir()
    assert report(tmp_path / "ludvane").returncode != 0


def test_run_without_cpu_time_fails(tmp_path):
    signoff = tmp_path / "ludvane"
    deck_run(signoff / "spec/whole/typical", 20)
    (signoff / "spec/whole/typical/run.log").write_text("Transient analysis time = 1\n")
    result = report(signoff)
    assert result.returncode != 0 and "holds no CPU time" in result.stderr
