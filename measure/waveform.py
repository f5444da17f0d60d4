"""Waveform checks and crossings."""

import numpy as np

from .errors import MeasureError


def waveform(time, voltage):
    """time and voltage as float arrays, checked: equal lengths, finite, time not running backwards."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.ndim != 1 or voltage.ndim != 1 or time.size != voltage.size:
        raise MeasureError("time and voltage must be lists of equal length")
    if time.size < 2:
        raise MeasureError("the waveform has fewer than two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(voltage))):
        raise MeasureError("the waveform holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards")
    return time, voltage


def check_window(time, start, stop):
    """Refuse a window that is empty, not finite, outside the waveform or without a sample inside."""
    if not (np.isfinite(start) and np.isfinite(stop) and stop > start):
        raise MeasureError(f"window {start!r} to {stop!r} s is empty or not finite")
    if time[0] > start or time[-1] < stop:
        raise MeasureError(f"the waveform ({time[0]:.4g} to {time[-1]:.4g} s) does not cover the window "
                           f"{start:.4g} to {stop:.4g} s")
    if not np.any((time > start) & (time < stop)):
        raise MeasureError(f"no sample inside the window {start:.4g} to {stop:.4g} s")


def check_number(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a number: {value!r}") from None
    if not np.isfinite(number):
        raise MeasureError(f"{name} is not finite: {value!r}")
    return number


def segment(time, voltage, start, stop):
    """The samples inside [start, stop], with the waveform interpolated at both ends."""
    inside = (time > start) & (time < stop)
    times = np.concatenate([[start], time[inside], [stop]])
    return times, np.interp(times, time, voltage)


def crossings(time, voltage, threshold):
    """Times at which the waveform crosses `threshold`, linearly interpolated, and whether each one rises."""
    above = voltage > threshold
    index = np.flatnonzero(above[1:] != above[:-1])
    before, after = voltage[index], voltage[index + 1]
    fraction = (threshold - before) / (after - before)
    times = time[index] + fraction * (time[index + 1] - time[index])
    return times, above[index + 1]
