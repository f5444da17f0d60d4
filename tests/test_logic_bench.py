"""Expected codes and stimulus of the logic bench."""

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bench import logic  # noqa: E402
from bench.ludvane_bench import BenchError  # noqa: E402
from measure import slice_fit as fit  # noqa: E402

VDD = 1.2
R_SERIES = 406.0
LEGS = {"g0_p": 3.1e-3, "glsb_p": 1.5e-4, "vk_p": 0.65, "g0_n": 3.6e-3, "glsb_n": 1.8e-4, "vk_n": 0.49}


def zq_levels(crossing):
    """zq rising with the code, VDD/2 reached half way between crossing and crossing + 1"""
    return VDD / 2 + 0.004 * (np.arange(64) - crossing - 0.5)


def mid_table(crossing):
    """mid falling with the pull-down code, VDD/2 reached half way between crossing and crossing + 1,
    for every pull-up code"""
    row = VDD / 2 - 0.004 * (np.arange(64) - crossing - 0.5)
    return np.tile(row, (64, 1))


def test_search_in_range():
    assert logic.expected_result(VDD, zq_levels(20), mid_table(16), 0.0, "test") == (20, 16, 0)


def test_offset_moves_both_searches():
    # 10 mV added to inp crosses 2.5 codes earlier on zq and 2.5 codes later on mid
    assert logic.expected_result(VDD, zq_levels(20), mid_table(16), 0.010, "test") == (18, 18, 0)


def test_valid_code_zero():
    assert logic.expected_result(VDD, zq_levels(0), mid_table(0), 0.0, "test") == (0, 0, 0)


def test_saturated_codes_are_errors():
    # pull-up too strong at code 0, pull-down too weak at code 63
    assert logic.expected_result(VDD, zq_levels(-3), mid_table(70), 0.0, "test") == (0, 63, 1)
    # pull-up too weak at code 63, pull-down too strong at code 0
    assert logic.expected_result(VDD, zq_levels(70), mid_table(-3), 0.0, "test") == (63, 0, 1)


def test_stuck_comparator():
    assert logic.expected_result(VDD, zq_levels(20), mid_table(16), VDD, "test") == (0, 63, 1)
    assert logic.expected_result(VDD, zq_levels(20), mid_table(16), -VDD, "test") == (63, 0, 1)


def test_level_against_the_wrong_way():
    with pytest.raises(BenchError):
        logic.expected_result(VDD, zq_levels(20)[::-1], mid_table(16), 0.0, "test")


def test_request_pulses():
    cases = [{"request": 128, "requests": False}, {"request": 528, "requests": True}]
    assert logic.request_steps(cases) == [(0, 0), (128, 1), (168, 0), (528, 1), (568, 0), (608, 1), (628, 0),
                                          (678, 1), (688, 0)]


def test_pwl_text():
    assert logic.pwl([(0, 0), (40.5, 1)], VDD) == "pwl(0 0 40.5n 0 40.55n 1.2)"


# expected codes from the transistor sweeps, through the model bench's fit and the Verilog-A halves

@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    assert shutil.which("openvaf"), "openvaf is not on PATH"
    path = tmp_path_factory.mktemp("model") / "ludvane_tx.osdi"
    result = subprocess.run(["openvaf", str(logic.MODEL), "-o", str(path)], capture_output=True, text=True,
                            timeout=120)
    assert result.returncode == 0 and path.exists(), result.stdout + result.stderr
    return path


def transistor_sweeps(**changes):
    """what the model bench's characterisation returns, made from the model's law with these legs"""
    legs = dict(LEGS, **changes)
    codes = np.arange(64)
    found = {"r_series": R_SERIES}

    def current(kind, half, across, code):
        g = legs[f"g0_{kind}"] + (code + 0.5 * half) * legs[f"glsb_{kind}"]
        return fit.series_current(across, R_SERIES, g, legs[f"vk_{kind}"])

    for name, kind in (("pullup", "p"), ("pulldown", "n")):
        found[f"slice_{name}"] = current(kind, 1, VDD / 2, codes)
        found[f"legs_{name}_v"] = VDD / 2 - found[f"slice_{name}"] * R_SERIES
        pad = np.linspace(0, VDD, 41)
        across = VDD - pad if kind == "p" else pad
        for code in (0, 63):
            flowing = current(kind, 1, across, code)
            found[f"iv_{name}_{code}"] = (pad, across - flowing * R_SERIES, flowing)
    found["zq"] = current("p", 0, VDD / 2, codes)
    found["copy"] = found["slice_pullup"]
    found["replica_pulldown"] = current("n", 0, VDD / 2, codes)
    return found


def normal_case(osdi, folder, **changes):
    """fitted parameters and the normal case's expected result"""
    folder.mkdir()
    parameters = logic.fitted_parameters(logic.half_parameters(), transistor_sweeps(**changes), VDD)
    cases = logic.plan_cases("test", VDD, 27, osdi, parameters, folder)
    return parameters, cases[0]["expected"]


def test_fitted_parameters_are_the_model_halves():
    parameters = logic.fitted_parameters(logic.half_parameters(), transistor_sweeps(), VDD)
    assert set(parameters) == {"r_series", *LEGS}
    for name, value in dict(LEGS, r_series=R_SERIES).items():
        assert parameters[name] == pytest.approx(value, rel=1e-3), name


def test_expected_codes_follow_the_slice(osdi, tmp_path):
    fitted, (code_p, code_n, error) = normal_case(osdi, tmp_path / "base")
    print(f"base: G_lsb of the pull-up {fitted['glsb_p'] * 1e6:.1f} uS, codes {code_p}/{code_n}")
    assert error == 0 and 4 < code_p < 60 and 4 < code_n < 60

    # a pull-up 10% weaker a step needs a higher code
    fitted, (weaker_p, weaker_n, error) = normal_case(osdi, tmp_path / "weaker_pullup", glsb_p=0.9 * LEGS["glsb_p"])
    print(f"pull-up G_lsb {fitted['glsb_p'] * 1e6:.1f} uS: codes {weaker_p}/{weaker_n}")
    assert fitted["glsb_p"] == pytest.approx(0.9 * LEGS["glsb_p"], rel=1e-3)
    assert error == 0 and weaker_p >= code_p + 2

    # a pull-down base leg 10% stronger needs a lower pull-down code and leaves the pull-up alone
    fitted, (same_p, lower_n, error) = normal_case(osdi, tmp_path / "stronger_pulldown", g0_n=1.1 * LEGS["g0_n"])
    print(f"pull-down G0 {fitted['g0_n'] * 1e3:.3f} mS: codes {same_p}/{lower_n}")
    assert fitted["g0_n"] == pytest.approx(1.1 * LEGS["g0_n"], rel=1e-3)
    assert error == 0 and same_p == code_p and lower_n <= code_n - 1
