"""Common-mode ripple and supply droop tests."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError, common_mode_ripple, supply_droop  # noqa: E402

TIME = np.arange(0, 20e-9, 1e-12)
START, STOP = 4e-9, 16e-9
DATA = np.where(np.sin(2 * np.pi * TIME / 1.3e-9) > 0, 1.0, -1.0)
RIPPLE = np.sin(2 * np.pi * TIME / 1e-9)


# known answers
@pytest.mark.parametrize("on_padp, on_padn", [(0.02, 0.0), (0.0, 0.02), (0.02, 0.01)])
def test_common_mode_ripple(on_padp, on_padn):
    # the 400 mV differential swing must not show, and each pad's ripple counts half
    padp = 0.6 + 0.2 * DATA + on_padp * RIPPLE
    padn = 0.6 - 0.2 * DATA + on_padn * RIPPLE
    ripple = common_mode_ripple(TIME, padp, padn, START, STOP)
    print(f"{on_padp} and {on_padn} V on the pads: {ripple * 1e3:.3f} mV p-p")
    assert ripple == pytest.approx(on_padp + on_padn, rel=1e-6)


def test_supply_droop_in_the_window_only():
    supply = 1.2 - 0.05 * ((TIME > 6e-9) & (TIME < 6.2e-9)) + 0.01 * ((TIME > 9e-9) & (TIME < 9.1e-9))
    supply = supply - 0.3 * (TIME < 2e-9) - 0.2 * (TIME > 17e-9)
    assert supply_droop(TIME, supply, START, STOP) == pytest.approx(0.06, rel=1e-9)


def test_window_ends_are_interpolated():
    ramp = 1.0 + 0.01 * TIME / 1e-9
    assert supply_droop(TIME, ramp, 4.0005e-9, 5.0005e-9) == pytest.approx(0.01, rel=1e-6)


# garbled or short input
def test_garbled_input_fails():
    padp, padn = 0.6 + 0.2 * DATA, 0.6 - 0.2 * DATA
    cases = {
        "empty": ([], [], [], START, STOP),
        "nan": (TIME, np.where(TIME > 5e-9, np.nan, padp), padn, START, STOP),
        "lengths": (TIME, padp[:-1], padn, START, STOP),
        "backwards": (TIME[::-1], padp, padn, START, STOP),
        "empty window": (TIME, padp, padn, STOP, START),
        "zero window": (TIME, padp, padn, START, START),
        "window past the end": (TIME, padp, padn, START, 30e-9),
        "nan window": (TIME, padp, padn, np.nan, STOP),
    }
    for name, (time, first, second, start, stop) in cases.items():
        with pytest.raises(MeasureError):
            common_mode_ripple(time, first, second, start, stop)
        with pytest.raises(MeasureError):
            supply_droop(time, first, start, stop)
        print(f"{name}: rejected")
