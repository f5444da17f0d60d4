"""Verilog-A model tests: the compiled model against its own equations."""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import slice_fit as fit  # noqa: E402
from tests.support import ngspice  # noqa: E402

VDD = 1.2
LEGS = {"r_series": 400.0, "g0_p": 3.1e-3, "glsb_p": 1.5e-4, "vk_p": 0.65, "g0_n": 3.6e-3, "glsb_n": 1.8e-4,
        "vk_n": 0.49}


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    assert shutil.which("openvaf"), "openvaf is not on PATH"
    path = tmp_path_factory.mktemp("model") / "ludvane_tx.osdi"
    result = subprocess.run(["openvaf", str(ROOT / "model/ludvane_tx.va"), "-o", str(path)],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0 and path.exists(), result.stdout + result.stderr
    return path


def words(values):
    return " ".join(f"{name}={value:g}" for name, value in values.items())


def printed(log, name):
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", log, re.M)
    assert found, f"{name} not printed:\n{log}"
    return float(found[-1])


def half_deck(osdi, pull_up, half, code, enable):
    sources = "\n".join(f"Vb{k} b{k} 0 {VDD if code >> k & 1 else 0:g}" for k in range(6))
    rail = "vdd" if pull_up else "0"
    return f"""model half test
.model half ludvane_half pull_up={pull_up} half={half} {words(LEGS)}
Vdd vdd 0 {VDD}
Vnode node 0 {VDD / 2}
Ven en 0 {VDD if enable else 0}
{sources}
Nhalf node {rail} en b5 b4 b3 b2 b1 b0 vdd 0 half
.control
pre_osdi {osdi}
op
let current = i(vnode)
print current
.endc
.end
"""


@pytest.mark.parametrize("pull_up, half, code", [(1, 0, 21), (1, 1, 21), (0, 0, 40), (0, 1, 3)])
def test_half_follows_its_law(osdi, tmp_path, pull_up, half, code):
    deck = half_deck(osdi, pull_up, half, code, True)
    current = printed(ngspice(deck, tmp_path), "current")
    kind = "p" if pull_up else "n"
    g = LEGS[f"g0_{kind}"] + (code + 0.5 * half) * LEGS[f"glsb_{kind}"]
    expected = fit.series_current(VDD / 2, LEGS["r_series"], g, LEGS[f"vk_{kind}"])
    # a source's current is positive into its + node: a pull-up pushes it in, a pull-down draws it out
    assert current == pytest.approx(expected if pull_up else -expected, rel=1e-4)


def test_half_bits_are_weighted_in_order(osdi, tmp_path):
    # code 1 and code 32 must differ by 31 steps, not share a weight
    low = printed(ngspice(half_deck(osdi, 1, 0, 1, True), tmp_path), "current")
    high = printed(ngspice(half_deck(osdi, 1, 0, 32, True), tmp_path), "current")
    g_low = LEGS["g0_p"] + LEGS["glsb_p"]
    g_high = LEGS["g0_p"] + 32 * LEGS["glsb_p"]
    assert low == pytest.approx(fit.series_current(VDD / 2, LEGS["r_series"], g_low, LEGS["vk_p"]), rel=1e-4)
    assert high == pytest.approx(fit.series_current(VDD / 2, LEGS["r_series"], g_high, LEGS["vk_p"]), rel=1e-4)


def test_half_is_off_when_disabled(osdi, tmp_path):
    current = printed(ngspice(half_deck(osdi, 1, 1, 63, False), tmp_path), "current")
    assert abs(current) < 1e-12


def tx_deck(osdi, dn, dn1, setting, code_p=20, code_n=16):
    values = dict(LEGS, setting=setting, code_p=code_p, code_n=code_n, tau=20e-12, c_pad=0)
    return f"""model transmit test
.model tx ludvane_tx {words(values)}
Vdd vdd 0 {VDD}
Vdn dn 0 {VDD if dn else 0}
Vdn1 dn1 0 {VDD if dn1 else 0}
Ntx padp padn dn dn1 vdd 0 tx
Vline line 0 {VDD / 2}
Rp padp line 50
Rn padn line 50
.control
pre_osdi {osdi}
op
let padp = v(padp)
let padn = v(padn)
print padp padn
.endc
.end
"""


def expected_pad(up, down, code_p=20, code_n=16):
    """pad voltage with `up` slices pulling up and `down` pulling down into 50 ohm at VDD/2"""
    g_p = LEGS["g0_p"] + (code_p + 0.5) * LEGS["glsb_p"]
    g_n = LEGS["g0_n"] + (code_n + 0.5) * LEGS["glsb_n"]

    def balance(pad):
        source = up * fit.series_current(VDD - pad, LEGS["r_series"], g_p, LEGS["vk_p"])
        sink = down * fit.series_current(pad, LEGS["r_series"], g_n, LEGS["vk_n"])
        return source - sink - (pad - VDD / 2) / 50

    return brentq(balance, 1e-6, VDD - 1e-6, xtol=1e-12)


@pytest.mark.parametrize("dn, dn1, up", [(1, 0, 12), (1, 1, 9), (0, 0, 3), (0, 1, 0)])
def test_taps_at_six_db(osdi, tmp_path, dn, dn1, up):
    log = ngspice(tx_deck(osdi, dn, dn1, 3), tmp_path)
    # the post tap is D[n-1] inverted, on three slices; padn is the complement of padp
    assert printed(log, "padp") == pytest.approx(expected_pad(up, 12 - up), abs=1e-6)
    assert printed(log, "padn") == pytest.approx(expected_pad(12 - up, up), abs=1e-6)


def test_main_only_ignores_the_post_tap(osdi, tmp_path):
    log = ngspice(tx_deck(osdi, 1, 1, 0), tmp_path)
    assert printed(log, "padp") == pytest.approx(expected_pad(12, 0), abs=1e-6)


def test_pole(osdi, tmp_path):
    # Linear legs of equal strength and an open pad put padp at VDD times the drive state, which
    # reaches 1 - 1/e one pole after a fast step of D[n].
    tau = 40e-12
    values = dict(LEGS, vk_p=1e3, vk_n=1e3, g0_n=LEGS["g0_p"], glsb_n=LEGS["glsb_p"], setting=0, tau=tau,
                  c_pad=0, g_off=0)
    deck = f"""model pole test
.model tx ludvane_tx {words(values)}
Vdd vdd 0 {VDD}
Vdn dn 0 pwl(0 0 100p 0 100.1p {VDD})
Vdn1 dn1 0 0
Ntx padp padn dn dn1 vdd 0 tx
Rp padp 0 1e12
Rn padn 0 1e12
.control
pre_osdi {osdi}
tran 0.1p 400p 0 0.2p
meas tran late find v(padp) at={100.05e-12 + tau}
meas tran settled find v(padp) at=400p
.endc
.end
"""
    log = ngspice(deck, tmp_path)
    assert printed(log, "late") == pytest.approx(VDD * (1 - np.exp(-1)), rel=5e-3)
    assert printed(log, "settled") == pytest.approx(VDD * (1 - np.exp(-300e-12 / tau)), rel=1e-3)
