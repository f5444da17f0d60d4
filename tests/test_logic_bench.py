"""Expected codes and stimulus of the logic bench."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bench import logic  # noqa: E402
from bench.ludvane_bench import BenchError  # noqa: E402

VDD = 1.2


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
