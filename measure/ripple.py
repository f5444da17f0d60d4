"""Common-mode ripple and supply droop."""

import numpy as np

from .errors import MeasureError
from .waveform import check_window, segment, waveform


def _peak_to_peak(time, voltage, start, stop):
    time, voltage = waveform(time, voltage)
    check_window(time, start, stop)
    return float(np.ptp(segment(time, voltage, start, stop)[1]))


def common_mode_ripple(time, padp, padn, start, stop):
    """Peak-to-peak in V of (padp + padn) / 2 over [start, stop] in s."""
    padp, padn = np.asarray(padp, dtype=float), np.asarray(padn, dtype=float)
    if padp.shape != padn.shape:
        raise MeasureError(f"padp holds {padp.size} points and padn {padn.size}")
    return _peak_to_peak(time, (padp + padn) / 2, start, stop)


def supply_droop(time, supply, start, stop):
    """Peak-to-peak in V of an on-die supply (vdd less vss) over [start, stop] in s."""
    return _peak_to_peak(time, supply, start, stop)
