"""Edge times and crossing jitter."""

from dataclasses import dataclass

import numpy as np

from .errors import MeasureError
from .waveform import check_number, check_window, crossings, segment, waveform

QUIET_UI = 1.5
NEAR, FAR = 0.2, 0.8


@dataclass(frozen=True)
class EdgeResult:
    rise_s: float
    fall_s: float
    rises: int
    falls: int


def _check_ui(ui):
    ui = check_number("unit interval", ui)
    if ui <= 0:
        raise MeasureError(f"unit interval {ui!r} must be positive")
    return ui


def _levels(levels):
    try:
        low, high = levels
    except (TypeError, ValueError):
        raise MeasureError(f"levels {levels!r} must be a pair (low, high)") from None
    low, high = check_number("low level", low), check_number("high level", high)
    if high <= low:
        raise MeasureError(f"high level {high:g} V must lie above low level {low:g} V")
    return low, high


def _first_beyond(times, values, level, sign):
    """First time at which sign * (value - level) reaches 0, interpolated; None if never."""
    above = sign * (values - level) >= 0
    if not above.any():
        return None
    i = int(np.argmax(above))
    if i == 0:
        return float(times[0])
    before, after = values[i - 1], values[i]
    return float(times[i - 1] + (level - before) / (after - before) * (times[i] - times[i - 1]))


def _last_short(times, values, level, sign):
    """Last time at which sign * (value - level) leaves 0 or less, interpolated; None if never there."""
    short = sign * (values - level) <= 0
    if not short.any() or short[-1]:
        return None
    i = int(np.flatnonzero(short)[-1])
    before, after = values[i], values[i + 1]
    return float(times[i] + (level - before) / (after - before) * (times[i + 1] - times[i]))


def edge_times(time, voltage, ui, start, stop, levels=None, threshold=None):
    """Worst 20 to 80% rise and fall times, in s, of a single-ended waveform in [start, stop].

    Edges are found where the waveform crosses `threshold`. Only an edge
    between two runs of at least two equal bits is judged: its crossing lies
    in the window and no other crossing comes within 1.5 UI before or after
    it. Its levels are then settled, whatever the pattern does elsewhere.

    With levels=None each edge runs between its own local levels, the
    voltage UI/2 before and UI/2 after its crossing, as on a de-emphasised
    pad whose levels differ from edge to edge. With levels=(low, high) every
    edge runs between those two, as on a rail-to-rail logic node. The
    threshold defaults to the middle of the levels, or of the lowest and
    highest voltage in the window.

    The 80% time is the first time, within UI/2 (local levels) or 1 UI (given
    levels) of the crossing, at which the waveform is 80% of the way; the 20%
    time is the last time before it that the waveform is 20% of the way or
    less. Returns an EdgeResult with the slowest rise and the slowest fall
    and the number of edges of each kind judged.
    """
    time, voltage = waveform(time, voltage)
    ui = _check_ui(ui)
    check_window(time, start, stop)
    if levels is not None:
        low, high = _levels(levels)
        middle = (low + high) / 2
    else:
        inside = (time >= start) & (time <= stop)
        middle = (voltage[inside].min() + voltage[inside].max()) / 2
    threshold = middle if threshold is None else check_number("threshold", threshold)
    reach = ui / 2 if levels is None else ui

    # keep the edges between settled runs
    times, rising = crossings(time, voltage, threshold)
    bounds = np.concatenate([[time[0]], times, [time[-1]]])
    quiet = (times - bounds[:-2] >= QUIET_UI * ui) & (bounds[2:] - times >= QUIET_UI * ui)
    judged = quiet & (times >= start) & (times <= stop)

    # time each edge from 20 to 80%
    rises, falls = [], []
    for crossing, up in zip(times[judged], rising[judged]):
        if levels is None:
            base, top = np.interp([crossing - reach, crossing + reach], time, voltage)
        else:
            base, top = (low, high) if up else (high, low)
        sign = 1.0 if up else -1.0
        kind = "rising" if up else "falling"
        if sign * (top - base) <= 0:
            raise MeasureError(f"the {kind} edge at {crossing:.6g} s has no swing between its levels "
                               f"({base:.4g} to {top:.4g} V)")
        near, far = base + NEAR * (top - base), base + FAR * (top - base)
        segment_times, segment_values = segment(time, voltage, crossing - reach, crossing + reach)
        far_time = _first_beyond(segment_times, segment_values, far, sign)
        if far_time is None:
            raise MeasureError(f"the {kind} edge at {crossing:.6g} s never reaches 80% ({far:.4g} V) "
                               f"within {reach / ui:g} UI")
        before = segment_times < far_time
        near_time = _last_short(np.append(segment_times[before], far_time),
                                np.append(segment_values[before], far), near, sign)
        if near_time is None:
            raise MeasureError(f"the {kind} edge at {crossing:.6g} s does not start from 20% ({near:.4g} V) "
                               f"within {reach / ui:g} UI")
        (rises if up else falls).append(far_time - near_time)

    if not rises or not falls:
        raise MeasureError(f"{len(rises)} rising and {len(falls)} falling edges between runs of two or more "
                           f"bits in {start:.6g} to {stop:.6g} s; both kinds are needed")
    return EdgeResult(max(rises), max(falls), len(rises), len(falls))


def crossing_jitter(time, voltage, ui, threshold, start, stop, edges="both"):
    """Peak-to-peak spread in s of the crossings of `threshold` in [start, stop] about a grid of one UI.

    With edges="both", rising and falling crossings count alike, so
    duty-cycle distortion is part of the spread; "rising" or "falling" keeps
    one kind. The grid has a period of exactly `ui` and the phase that gives
    the smallest spread: the spread is one UI less the largest gap between
    the crossings' phases within the UI, taken around the circle.
    """
    time, voltage = waveform(time, voltage)
    ui = _check_ui(ui)
    threshold = check_number("threshold", threshold)
    check_window(time, start, stop)
    if edges not in ("both", "rising", "falling"):
        raise MeasureError(f"edges {edges!r} must be both, rising or falling")
    times, rising = crossings(time, voltage, threshold)
    kept = (times >= start) & (times <= stop)
    if edges != "both":
        kept &= rising == (edges == "rising")
    times = times[kept]
    if times.size < 2:
        raise MeasureError(f"{times.size} {'' if edges == 'both' else edges + ' '}crossing(s) of {threshold:.4g} V "
                           f"in {start:.6g} to {stop:.6g} s; at least two are needed")

    # find the largest gap around the UI
    phases = np.sort(np.mod(times - times[0], ui))
    gaps = np.diff(np.append(phases, phases[0] + ui))
    return float(ui - gaps.max())
