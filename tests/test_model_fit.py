"""Slice model fit tests."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError  # noqa: E402
from measure import slice_fit as fit  # noqa: E402

VDD = 1.2
R_SERIES = 400.0
KNEE = 0.6
G0, GLSB = 3e-3, 1.5e-4
CODES = np.arange(64)


def sweep(half, g0=G0, glsb=GLSB, knee=KNEE):
    """a half's current at VDD/2 over every code, from the law itself"""
    return fit.series_current(VDD / 2, R_SERIES, g0 + (CODES + 0.5 * half) * glsb, knee)


# the law
def test_triode_known_points():
    assert fit.triode(1e-4, 2e-3, KNEE) == pytest.approx(2e-3 * 1e-4, rel=1e-3)
    # well past the knee the current levels off at g*knee/2
    assert fit.triode(100.0, 2e-3, KNEE) == pytest.approx(2e-3 * KNEE / 2, rel=1e-3)
    # at half the knee the smooth limit gives 0.3/1.0625**0.25 = 0.29549 V, and the law
    # 0.29549 - 0.29549**2/1.2 = 0.22273
    assert fit.triode(KNEE / 2, 1.0, KNEE) == pytest.approx(0.22273, rel=1e-4)


def test_triode_is_odd_and_linear_in_g():
    v = np.linspace(-1, 1, 21)
    assert np.allclose(fit.triode(-v, 1e-3, KNEE), -fit.triode(v, 1e-3, KNEE))
    assert np.allclose(fit.triode(v, 2e-3, KNEE), 2 * fit.triode(v, 1e-3, KNEE))


def test_series_current_of_linear_legs():
    # a knee far away leaves a plain resistor of 1/g
    current = fit.series_current(0.6, R_SERIES, 1 / 200.0, 1e6)
    assert current == pytest.approx(0.6 / 600.0, rel=1e-6)


def test_series_current_refuses_a_negative_voltage():
    with pytest.raises(MeasureError):
        fit.series_current(-0.1, R_SERIES, 1e-3, KNEE)


# R_s from the drop across it
def test_series_resistance_of_both_halves():
    current = np.array([1e-3, -1e-3])
    drive = 0.6 + current * 406.0
    assert fit.series_resistance([0.6, 0.6], drive, current) == pytest.approx(406.0)


def test_series_resistance_with_the_wrong_sign_fails():
    with pytest.raises(MeasureError):
        fit.series_resistance([0.6], [0.6 + 0.4], [-1e-3])


def test_series_resistance_garbled_input_fails():
    with pytest.raises(MeasureError):
        fit.series_resistance([0.6, 0.6], [1.0, np.nan], [1e-3, 1e-3])
    with pytest.raises(MeasureError):
        fit.series_resistance([0.6, 0.6], [1.0], [1e-3, 1e-3])


# the knee
def curves(knee=KNEE, conductances=(3e-3, 1.2e-2)):
    v = np.linspace(0, 0.7, 36)
    return [(v, fit.triode(v, g, knee)) for g in conductances]


def test_knee_fit_recovers_the_law():
    found = fit.fit_knee(curves(), VDD / 2)
    assert found.knee_v == pytest.approx(KNEE, rel=1e-4)
    assert found.conductances == pytest.approx((3e-3, 1.2e-2), rel=1e-4)
    assert found.worst_error_pct < 1e-3


def test_knee_fit_tells_a_knee_twice_as_high():
    found = fit.fit_knee(curves(knee=2 * KNEE), VDD / 2)
    assert found.knee_v == pytest.approx(2 * KNEE, rel=1e-3)


def test_knee_fit_garbled_input_fails():
    v, i = curves()[0]
    with pytest.raises(MeasureError):
        fit.fit_knee([(v, -i)], VDD / 2)
    with pytest.raises(MeasureError):
        fit.fit_knee([(v[:3], i[:3])], VDD / 2)
    with pytest.raises(MeasureError):
        fit.fit_knee([], VDD / 2)


# leg conductance and the code law
def test_leg_conductance_inverts_the_law():
    current = sweep(1)
    found = fit.leg_conductance(current, VDD / 2, R_SERIES, KNEE)
    assert np.allclose(found, G0 + (CODES + 0.5) * GLSB, rtol=1e-9)


def test_leg_conductance_with_too_large_a_resistor_fails():
    with pytest.raises(MeasureError):
        fit.leg_conductance([2e-3], VDD / 2, R_SERIES, KNEE)


def test_legs_fit_recovers_g0_and_glsb():
    with_half = fit.leg_conductance(sweep(1), VDD / 2, R_SERIES, KNEE)
    without = fit.leg_conductance(sweep(0), VDD / 2, R_SERIES, KNEE)
    found = fit.fit_legs([(with_half, 1), (without, 0)])
    assert found.g0 == pytest.approx(G0, rel=1e-9)
    assert found.glsb == pytest.approx(GLSB, rel=1e-9)


def test_legs_fit_sees_the_half_unit():
    # the same sweep called bare puts half an LSB into G0
    with_half = fit.leg_conductance(sweep(1), VDD / 2, R_SERIES, KNEE)
    found = fit.fit_legs([(with_half, 0)])
    assert found.g0 == pytest.approx(G0 + GLSB / 2, rel=1e-9)


def test_legs_fit_garbled_input_fails():
    with pytest.raises(MeasureError):
        fit.fit_legs([(np.ones(63), 1)])
    with pytest.raises(MeasureError):
        fit.fit_legs([(np.ones(64), 2)])
    with pytest.raises(MeasureError):
        fit.fit_legs([(-np.ones(64), 0)])


# errors and steps
def test_sweep_errors_keep_the_worst_sign_in_both_orders():
    measured = np.array([100.0, 100.0, 100.0])
    assert fit.sweep_errors(measured, [102.0, 97.0, 100.0])[0] == pytest.approx(-3.0)
    assert fit.sweep_errors(measured, [98.0, 103.0, 100.0])[0] == pytest.approx(3.0)
    assert fit.sweep_errors(measured, [101.0, 99.0, 101.0])[1] == pytest.approx(1.0)


def test_sweep_errors_refuse_a_short_model():
    with pytest.raises(MeasureError):
        fit.sweep_errors([100.0, 100.0], [100.0])


def test_smallest_step_of_a_binary_half():
    assert fit.smallest_step(G0 + CODES * GLSB) == pytest.approx(1.0)


def test_smallest_step_of_swapped_legs():
    # legs of 8 and 16 units swapped: from code 15 (23 units) to 16 (8 units) the conductance falls 15 units
    weights = np.array([1, 2, 4, 16, 8, 32])
    units = np.array([np.dot([(code >> k) & 1 for k in range(6)], weights) for code in CODES])
    assert fit.smallest_step(G0 + units * GLSB) == pytest.approx(-15.0)


def test_smallest_step_of_a_falling_sweep_fails():
    with pytest.raises(MeasureError):
        fit.smallest_step(G0 - CODES * GLSB * 1e-3)


# the search
def test_trim_codes_known_answer():
    zq = 800.0 - 5.0 * CODES          # 600 ohm at code 40
    copy = 790.0 - 5.0 * CODES        # the half unit makes the copy stronger
    pulldown = 900.0 - 10.0 * CODES   # at least 590 ohm up to code 31
    assert fit.trim_codes(zq, copy, pulldown) == (40, 31)


def test_trim_codes_reversed_polarity_is_another_answer():
    zq = 800.0 - 5.0 * CODES
    code_p, _ = fit.trim_codes(zq, zq, zq)
    # a search that kept a bit while the half was stronger would stop at 63 here
    assert code_p == 40 != 63


def test_trim_codes_without_a_weak_code():
    assert fit.trim_codes(np.full(64, 500.0), np.full(64, 500.0), np.full(64, 400.0)) == (-1, -1)


# the pole
def test_match_pole_interpolates():
    taus = np.array([10e-12, 20e-12, 40e-12])
    edges = np.array([20e-12, 30e-12, 50e-12])
    assert fit.match_pole(taus, edges, 40e-12) == pytest.approx(30e-12)


def test_match_pole_outside_the_grid_fails():
    with pytest.raises(MeasureError):
        fit.match_pole([10e-12, 20e-12], [20e-12, 30e-12], 60e-12)


def test_match_pole_falling_edges_fail():
    with pytest.raises(MeasureError):
        fit.match_pole([10e-12, 20e-12], [30e-12, 20e-12], 25e-12)
