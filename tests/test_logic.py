"""Calibration logic in Icarus."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "ludvane_cal.sv", ROOT / "rtl" / "ludvane_ctrl.sv"]
BENCH = ROOT / "tests" / "cases" / "ludvane_logic_tb.sv"


def find_tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} not found on PATH")
    return path


def test_logic_bench(tmp_path):
    iverilog = find_tool("iverilog")
    vvp = find_tool("vvp")
    image = tmp_path / "ludvane_logic_tb.vvp"

    # Compile the logic with its testbench
    print("compiling the logic testbench", flush=True)
    build = subprocess.run(
        [iverilog, "-g2012", "-Wall", "-s", "ludvane_logic_tb", "-o", str(image)]
        + [str(path) for path in SOURCES + [BENCH]],
        capture_output=True, text=True, timeout=60)
    assert build.returncode == 0, build.stdout + build.stderr

    # Run it and read the closing line
    print("running the logic testbench", flush=True)
    run = subprocess.run([vvp, "-n", str(image)], capture_output=True, text=True,
                         timeout=60, cwd=tmp_path)
    log = run.stdout + run.stderr
    (tmp_path / "run.log").write_text(log)
    print(log)
    assert run.returncode == 0, log

    summary = re.findall(r"^(\d+) passed, (\d+) failed$", log, re.MULTILINE)
    assert len(summary) == 1, "no result line in the testbench log"
    passed, failed = (int(count) for count in summary[0])
    assert failed == 0, f"{failed} checks failed"
    assert passed > 0

    cycles = [int(count) for count in re.findall(r"cal_req to cal_done: (\d+) cycles", log)]
    assert cycles, "no cycle count in the testbench log"
    assert max(cycles) <= 32
    assert "unknown output bits after reset: 0" in log
