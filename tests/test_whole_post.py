"""Whole-circuit post script tests on a synthetic run folder."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bench.whole_post import device_count  # noqa: E402
from measure import stimulus_bits  # noqa: E402

UI = 250e-12
TDATA = 10e-9
FAR_DELAY = 1.2e-9
PAD_DELAY = 0.35e-9
STEP = 1e-12
END = TDATA + 143 * UI + 4e-9

CELLS = """* The cells of bench whole
* ludvane_core, extracted with the fingers of each leg merged
.subckt ludvane_core vdd vss pad g1 g2 g3
XM1 pad g1 vdd vdd sg13_lv_pmos w=8.4u l=0.2u ng=21 ad=2.1p as=2.1p pd=17u ps=17u
XM2 pad g2 vss vss sg13_lv_nmos
* the second line of XM2 follows a comment
+ w=3.15u l=0.13u ng=21  ; base leg
M3 pad g3 vss vss sg13_lv_nmos w = 1.2u l = 0.13u ng = 8
XM4 pad g3 vdd vdd sg13_lv_pmos w=1u l=0.2u $ odd leg
XR1 pad drv vss rppd w=4u l=6u
XC1 drv vss cap_cmim w=10u l=10u
C1 pad vss 1.2f
C2 g1 g2 0.31f
C3 drv 0 0.05f
Rbus bus pad 0.08
.ends ludvane_core
* ludvane_predriver
.subckt ludvane_predriver d g1 g2 g3 vdd vss
XNAP0 g1 d vdd vdd sg13_lv_pmos w=3.35u l=0.13u ng=2  ; 21 units
XNAN0 g2 d vss vss sg13_lv_nmos w=4.20u l=0.13u ng=3
XI1P g3 d vdd vdd sg13_lv_pmos w=4.00u l=0.13u ng=2  ; fan-out 4
Cw g3 vss 30f
.ends ludvane_predriver
"""

# 2 sides of (2 pre-drivers of 3 and a core of 6), 2 pads of 3
RUN = f""".include cells.spice
.options num_threads=1 method=gear klu
.param tdata = {TDATA * 1e9:g}n
.param zq_ohm = 600
.subckt ludvane_side d pad vdd vss
Xpd0 d g1 g2 g3 vdd vss ludvane_predriver
Xpd1 d g1 g2 g3 vdd vss ludvane_predriver
Xcore vdd vss pad g1 g2 g3 ludvane_core
.ends ludvane_side
.subckt ludvane_pad pad vdd vss
Xesd_vdd vdd pad vss diodevdd_2kv
Xesd_vss vdd pad vss diodevss_2kv
Xbond pad bondpad
Xcap pad vss cap_cmim w=11.44u l=11.44u
.ends ludvane_pad
Vdd vdd 0 {{vdd}}
Xbdn dn dn_src vdd 0 sg13g2_buf_4
Bdn dn_src 0 v = v(prbs_dn)*v(blend) + v(tail_dn)*(1 - v(blend))
Xsidep dn padp vdd 0 ludvane_side
Xsiden dn padn vdd 0 ludvane_side
Xppad padp vdd 0 ludvane_pad
Xnpad padn vdd 0 ludvane_pad
Rzq zq 0 {{zq_ohm}}
Sforcep padp force relay 0 relay_model
.model relay_model sw vt=0.5 vh=0.1 ron=0.01 roff=1e9
.control
set num_threads=1
tran 10p 306n 0 100p
rusage accept traniter trantime
let far = v(farp) - v(farn)
wrdata far.txt far
.endc
.param vdd=1.2
.param signoff_spare0=0
"""
DEVICES = 30

LOG = """Circuit: whole
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
Accepted timepoints = 31234
Transient iterations = 98765
Transient analysis time = 789.12
cal_cycles = 2.100000e+01
"""


def piecewise(levels, delay, ramp):
    """Bit k holds levels[k] from TDATA + delay + k UI; ramp(k, old, new) gives each change's (offset, length)."""
    times, values = [0.0], [levels[0]]
    for k in range(1, len(levels)):
        if levels[k] != levels[k - 1]:
            offset, length = ramp(k, levels[k - 1], levels[k])
            begin = TDATA + delay + k * UI + offset
            times += [begin, begin + length]
            values += [levels[k - 1], levels[k]]
    times.append(END)
    values.append(values[-1])
    time = np.arange(0, END, STEP)
    return time, np.interp(time, times, values)


def far_end(bits):
    # falling crossings at the boundary, rising ones 30 ps later: 0.88 UI at 0 V, 1 UI floating
    levels = 0.2 * (2 * np.asarray(bits) - 1.0)
    return piecewise(levels, FAR_DELAY, lambda k, old, new: (10e-12 if new > old else -20e-12, 40e-12))


def pads(bits):
    # 6 dB de-emphasis; padp rises in 50 ps and falls in 30, padn rises in 40 and falls in 60
    signs = 2 * np.asarray(bits) - 1.0
    swing = 0.3 * (0.75 * signs - 0.25 * np.concatenate([[signs[0]], signs[:-1]]))

    def ramp(pad_rise, pad_fall):
        def length(k, old, new):
            if bits[k] == bits[k - 1]:
                return 0.0, 20e-12
            return 0.0, pad_rise if new > old else pad_fall
        return length

    time, padp = piecewise(0.6 + swing, PAD_DELAY, ramp(50e-12, 30e-12))
    _, padn = piecewise(0.6 - swing, PAD_DELAY, ramp(40e-12, 60e-12))
    return time, padp, padn


def supply(time, bits):
    # 30 mV dips at each pad transition, a 10 mV bump inside the window, 200 mV during calibration
    level = np.full_like(time, 1.2)
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            level -= 0.03 * np.clip(1 - np.abs(time - (TDATA + PAD_DELAY + k * UI + 20e-12)) / 20e-12, 0, None)
    level += 0.01 * ((time > TDATA + PAD_DELAY + 80.3 * UI) & (time < TDATA + PAD_DELAY + 80.5 * UI))
    level -= 0.2 * ((time > 3e-9) & (time < 3.1e-9))
    return level


def write_run(folder):
    bits = stimulus_bits()
    time, far = far_end(bits)
    np.savetxt(folder / "far.txt", np.column_stack([time, far]), fmt="%.9e")
    time, padp, padn = pads(bits)
    np.savetxt(folder / "pads.txt", np.column_stack([time, padp, time, padn]), fmt="%.9e")
    np.savetxt(folder / "supply.txt", np.column_stack([time, supply(time, bits)]), fmt="%.9e",
               header="time v(vdd_die)-v(vss_die)", comments=" ")
    (folder / "cells.spice").write_text(CELLS)
    (folder / "run.sp").write_text(RUN)
    (folder / "run.log").write_text(LOG)


def post(folder):
    result = subprocess.run([sys.executable, "bench/whole_post.py"], cwd=ROOT, capture_output=True, text=True,
                            env=dict(os.environ, SIGNOFF_DIR=str(folder)), timeout=300)
    print(result.stdout + result.stderr)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    return result.returncode, {name: float(value) for name, value in figures.items()}


@pytest.fixture(scope="module")
def run_folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("whole")
    print(f"writing a synthetic whole run in {folder}")
    write_run(folder)
    return folder


# known answers
def test_figures(run_folder):
    code, figures = post(run_folder)
    assert code == 0
    assert figures["eye_height_mv"] == pytest.approx(400, rel=0.01)
    assert figures["eye_width_ui"] == pytest.approx(0.88, abs=0.005)
    assert figures["eye_width_floating_ui"] == pytest.approx(1.0, abs=0.005)
    # single-bit edges of 0.6 V: padp leads by 1/6 of it rising and lags by 1/4 falling, half each in the mean
    assert figures["cm_ripple_mv"] == pytest.approx(50 + 75, rel=0.01)
    assert figures["pad_rise_ps"] == pytest.approx(30, abs=0.2)
    assert figures["pad_fall_ps"] == pytest.approx(36, abs=0.2)
    assert figures["supply_droop_mv"] == pytest.approx(40, rel=0.01)
    assert figures["devices"] == DEVICES
    assert figures["accepted_timepoints"] == 31234
    assert figures["cpu_seconds"] == 789


def test_device_count(run_folder):
    assert device_count(run_folder) == DEVICES


def test_first_definition_of_a_subcircuit_counts(run_folder, tmp_path):
    for name in ("cells.spice", "run.sp"):
        shutil.copy(run_folder / name, tmp_path / name)
    schematic = "\n.subckt ludvane_core vdd vss pad g1 g2 g3\n" + "XN pad g1 vss vss sg13_lv_nmos w=1u l=0.13u\n" * 9
    (tmp_path / "run.sp").write_text(schematic + ".ends ludvane_core\n" + RUN)
    assert device_count(tmp_path) == DEVICES


# missing or garbled files
@pytest.mark.parametrize("name", ["far.txt", "pads.txt", "supply.txt", "run.sp", "run.log", "cells.spice"])
def test_missing_file_fails(run_folder, tmp_path, name):
    folder = tmp_path / "run"
    shutil.copytree(run_folder, folder)
    (folder / name).unlink()
    code, figures = post(folder)
    assert code != 0
    assert figures == {}


@pytest.mark.parametrize("name, text", [
    ("pads.txt", " 0 0.6\n 1e-12 0.6\n"),
    ("supply.txt", " 0 1.2 1.2\n 1e-12 nan 1.2\n"),
    ("run.log", "Accepted timepoints = 31234\n"),
])
def test_garbled_file_fails(run_folder, tmp_path, name, text):
    folder = tmp_path / "run"
    shutil.copytree(run_folder, folder)
    (folder / name).write_text(text)
    code, figures = post(folder)
    assert code != 0
    assert figures == {}


def test_swapped_pads_fail(run_folder, tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(run_folder, folder)
    table = np.loadtxt(folder / "pads.txt")
    np.savetxt(folder / "pads.txt", table[:, [2, 3, 0, 1]], fmt="%.9e")
    code, figures = post(folder)
    assert code != 0
    assert figures == {}
