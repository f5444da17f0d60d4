"""Bench stimulus tests."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import read_bits, read_wrdata, stimulus_bits  # noqa: E402
from tests.support import ngspice  # noqa: E402
from measure.__main__ import main  # noqa: E402

STIMULUS = ROOT / "bench/lib/ludvane_prbs7.spice"
UI = 250e-12
VDD = 1.08
TSTART = 2e-9

DECK = f"""stimulus check
.include {STIMULUS}
.options num_threads=1
Vdd vdd 0 {VDD}
Xopen dn dn1 vdd 0 ludvane_prbs7 tstart={TSTART}
Xloaded dnl dn1l vdd 0 ludvane_prbs7 tstart={TSTART}
Rdn dnl 0 50
Rdn1 dn1l 0 50
.control
set num_threads=1
tran 1p 40n
wrdata stimulus.txt v(dn) v(dn1) v(dnl) v(dn1l)
.endc
.end
"""


@pytest.fixture(scope="module")
def waveforms(tmp_path_factory):
    folder = tmp_path_factory.mktemp("stimulus")
    print(f"simulating the stimulus in {folder}")
    ngspice(DECK, folder)
    time, values = read_wrdata(folder / "stimulus.txt", 4)
    return folder, time, values


def test_file_is_current(tmp_path):
    print("running tools/gen_stimulus.py")
    subprocess.run([sys.executable, str(ROOT / "tools/gen_stimulus.py"), "--output", str(tmp_path / "s.spice")],
                   check=True)
    assert (tmp_path / "s.spice").read_text() == STIMULUS.read_text()


def test_listed_bits():
    assert read_bits(STIMULUS) == stimulus_bits()
    assert len(stimulus_bits()) == 143


def test_levels_at_bit_centres(waveforms):
    _, time, (dn, dn1, dnl, dn1l) = waveforms
    bits = np.array(stimulus_bits())
    centres = TSTART + (np.arange(bits.size) + 0.5) * UI
    previous = np.concatenate([[0], bits[:-1]])
    assert np.allclose(np.interp(centres, time, dn), VDD * bits, atol=1e-3)
    assert np.allclose(np.interp(centres, time, dn1), VDD * previous, atol=1e-3)
    # 50 ohm source into 50 ohm halves the level
    assert np.allclose(np.interp(centres, time, dnl), VDD / 2 * bits, atol=1e-3)
    assert np.allclose(np.interp(centres, time, dn1l), VDD / 2 * previous, atol=1e-3)


def test_held_before_and_after(waveforms):
    _, time, (dn, dn1, _, _) = waveforms
    before = time < TSTART
    assert np.abs(dn[before]).max() < 1e-6 and np.abs(dn1[before]).max() < 1e-6
    after = time > TSTART + 145 * UI
    assert np.allclose(dn[after], VDD * stimulus_bits()[-1], atol=1e-6)
    assert np.allclose(dn1[after], VDD * stimulus_bits()[-1], atol=1e-6)


def test_edge_time(waveforms):
    _, time, (dn, dn1, _, _) = waveforms
    # the first bit is 1: D[n] rises from TSTART, D[n-1] one UI later
    for wave, begin in ((dn, TSTART), (dn1, TSTART + UI)):
        window = (time >= begin - 10e-12) & (time <= begin + 100e-12)
        rising = np.interp([0.1 * VDD, 0.9 * VDD], wave[window], time[window])
        print(f"10-90% {1e12 * (rising[1] - rising[0]):.1f} ps from {1e12 * (rising[0] - begin):.1f} ps")
        assert rising[1] - rising[0] == pytest.approx(24e-12, abs=1e-12)
        assert rising[0] - begin == pytest.approx(3e-12, abs=1e-12)


def test_eye_of_the_stimulus(waveforms, capsys):
    folder, _, _ = waveforms
    # keep D[n] alone, a logic level sliced at VDD/2
    rows = [line.split()[:2] for line in (folder / "stimulus.txt").read_text().splitlines()]
    (folder / "dn.txt").write_text("\n".join(" ".join(row) for row in rows) + "\n")
    assert main(["eye", str(folder / "dn.txt"), "--vectors", "1", "--bits", str(STIMULUS), "--first", "16",
                 "--count", "127", "--start", str(TSTART + 16 * UI), "--threshold", str(VDD / 2)]) == 0
    out = capsys.readouterr().out
    print(out)
    figures = {name: float(value) for name, value in (line.split(" = ") for line in out.splitlines())}
    assert figures["eye_height_mv"] == pytest.approx(1000 * VDD, rel=0.001)
    assert figures["eye_width_ui"] == pytest.approx(1.0, abs=0.01)
