"""Data path and pre-driver post script tests on a synthetic run folder."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import prbs7  # noqa: E402

UI = 250e-12
VDD = 1.08
TSTART = 4e-9
STEP = 1e-12
BITS = prbs7() + [0, 0]
END = TSTART + len(BITS) * UI + 1e-9

LOG = """Circuit: drive
Doing analysis at TEMP = -40.000000 and TNOM = 27.000000
No. of Data Rows : 48751
supply = 1.080000e+00
"""


def node(rise, fall, rise_at=0.0, fall_at=0.0, late=0.0, invert=False):
    """Rail-to-rail NRZ of BITS from TSTART with linear ramps rise and fall long (0 to 100%).

    Rising and falling ramps are centred rise_at and fall_at after each
    boundary, and `late` later still after a run of two or more bits. Before
    TSTART the node climbs for 2 ns, an edge far slower than any in the data.
    """
    bits = [1 - bit for bit in BITS] if invert else BITS
    times, values = [0.0, 1e-9, 3e-9], [0.0, 0.0, VDD * bits[0]]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            length = rise if bits[k] else fall
            centre = TSTART + k * UI + (rise_at if bits[k] else fall_at)
            centre += late if k >= 2 and bits[k - 2] == bits[k - 1] else 0.0
            times += [centre - length / 2, centre + length / 2]
            values += [VDD * bits[k - 1], VDD * bits[k]]
    times.append(END)
    values.append(values[-1])
    return np.interp(TIME, times, values)


TIME = np.arange(0, END, STEP)
# 20-80% rise and fall, jitter of both kinds of edge, of rising and of falling edges alone, in ps
NODES = {
    "v(xdp.c0)": (node(100e-12, 60e-12), (60, 36, 0, 0, 0)),
    "v(d_main_p)": (node(50e-12, 50e-12, rise_at=8e-12), (30, 30, 8, 0, 0)),
    "v(xpdp.x)": (node(30e-12, 30e-12, late=12e-12, invert=True), (18, 18, 12, 12, 12)),
    "v(xpdp.y)": (node(20e-12, 20e-12), (12, 12, 0, 0, 0)),
    "v(gp0)": (node(40e-12, 20e-12, rise_at=20e-12, fall_at=-5e-12), (24, 12, 25, 0, 0)),
    # slower and later than any logic node, and swinging from VDD/4 to 3 VDD/4: left out of the figures
    "v(padp)": (VDD / 4 + node(150e-12, 150e-12, rise_at=30e-12, fall_at=-10e-12) / 2, (90, 90, 40, 0, 0)),
    "v(padn)": (VDD / 4 + node(150e-12, 150e-12, invert=True) / 2, (90, 90, 0, 0, 0)),
}
PROGRESS = (r"drive: (\S+) rise ([\d.]+) ps, fall ([\d.]+) ps over \d+ and \d+ edges, "
            r"jitter ([\d.]+) ps p-p \(rising alone ([\d.]+), falling alone ([\d.]+)\)")


def write_run(folder, names):
    header = "time " + " ".join(names)
    table = np.column_stack([TIME] + [NODES[name][0] for name in names])
    np.savetxt(folder / "drive.txt", table, fmt="%.9e", header=header, comments=" ")
    (folder / "run.log").write_text(LOG)


def post(folder):
    result = subprocess.run([sys.executable, "bench/drive_post.py"], cwd=ROOT, capture_output=True, text=True,
                            env=dict(os.environ, SIGNOFF_DIR=str(folder)), timeout=300)
    print(result.stdout + result.stderr)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    return result.returncode, result.stdout, {name: float(value) for name, value in figures.items()}


@pytest.fixture(scope="module")
def run_folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("drive")
    print(f"writing a synthetic drive run in {folder}")
    write_run(folder, list(NODES))
    return folder


# known answers
@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_figures(run_folder, tmp_path, order):
    # The slowest edge, the largest jitter of one edge direction and the largest jitter of both lie on
    # three different nodes, first and last in either order.
    folder = run_folder
    if order == "reversed":
        folder = tmp_path
        write_run(folder, list(NODES)[::-1])
    code, out, figures = post(folder)
    assert code == 0
    assert figures == pytest.approx({"edge_ps": 60, "jitter_ps": 12, "jitter_both_ps": 25}, abs=0.2)
    progress = {name: [float(number) for number in numbers] for name, *numbers in re.findall(PROGRESS, out)}
    assert set(progress) == set(NODES)
    for name, (_, expected) in NODES.items():
        assert progress[name] == pytest.approx(expected, abs=0.2)


# missing or garbled input
@pytest.mark.parametrize("name", ["drive.txt", "run.log"])
def test_missing_file_fails(run_folder, tmp_path, name):
    folder = tmp_path / "run"
    shutil.copytree(run_folder, folder)
    (folder / name).unlink()
    code, _, figures = post(folder)
    assert code != 0
    assert figures == {}


def test_missing_node_fails(tmp_path):
    write_run(tmp_path, [name for name in NODES if name != "v(gp0)"])
    code, _, figures = post(tmp_path)
    assert code != 0
    assert figures == {}


@pytest.mark.parametrize("log", [
    "Circuit: drive\n",
    "supply = 1.080000e+00\nsupply = 1.320000e+00\n",
    "supply = oops\n",
    "supply = 0.000000e+00\n",
])
def test_bad_supply_line_fails(run_folder, tmp_path, log):
    folder = tmp_path / "run"
    shutil.copytree(run_folder, folder)
    (folder / "run.log").write_text(log)
    code, _, figures = post(folder)
    assert code != 0
    assert figures == {}


def test_file_without_names_fails(run_folder, tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(run_folder, folder)
    lines = (folder / "drive.txt").read_text().splitlines()[1:]
    (folder / "drive.txt").write_text("\n".join(lines) + "\n")
    code, _, figures = post(folder)
    assert code != 0
    assert figures == {}


def test_stuck_node_fails(run_folder, tmp_path):
    # v(gp0) stops switching at the end of the lead-in
    folder = tmp_path / "run"
    shutil.copytree(run_folder, folder)
    table = np.loadtxt(folder / "drive.txt", skiprows=1)
    column = 1 + list(NODES).index("v(gp0)")
    table[table[:, 0] > 7e-9, column] = VDD
    np.savetxt(folder / "drive.txt", table, fmt="%.9e", header="time " + " ".join(NODES), comments=" ")
    code, _, figures = post(folder)
    assert code != 0
    assert figures == {}
