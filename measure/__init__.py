"""Ludvane bench measurements."""

from .errors import MeasureError
from .resistance import pullup_ohm, pulldown_ohm, error_pct, worst
from .return_loss import differential_return_loss
from .eye import EyeResult, measure_eye, find_start
from .edges import EdgeResult, edge_times, crossing_jitter
from .ripple import common_mode_ripple, supply_droop
from .pattern import prbs7, stimulus_bits, read_bits
from .wrdata import read_wrdata, read_named

__all__ = [
    "MeasureError",
    "pullup_ohm", "pulldown_ohm", "error_pct", "worst",
    "differential_return_loss",
    "EyeResult", "measure_eye", "find_start",
    "EdgeResult", "edge_times", "crossing_jitter",
    "common_mode_ripple", "supply_droop",
    "prbs7", "stimulus_bits", "read_bits",
    "read_wrdata", "read_named",
]
