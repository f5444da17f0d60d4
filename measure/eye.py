"""Eye height and width from a transient waveform."""

from dataclasses import dataclass

import numpy as np

from .errors import MeasureError
from .waveform import check_number, waveform

MIN_BITS = 8
MIN_SAMPLES_PER_UI = 4


@dataclass(frozen=True)
class EyeResult:
    height_mv: float
    width_ui: float
    phase_ui: float
    floating_width_ui: float


def _check_timing(time, ui, start, count, before, after):
    if not (np.isfinite(ui) and ui > 0 and np.isfinite(start)):
        raise MeasureError(f"unit interval {ui!r} must be positive and start {start!r} finite")
    if int(count) != count or count < MIN_BITS:
        raise MeasureError(f"bit count {count!r} must be a whole number of at least {MIN_BITS}")
    first, last = start - before * ui, start + (count + after) * ui
    if time[0] > first or time[-1] < last:
        raise MeasureError(f"the waveform ({time[0]:.4g} to {time[-1]:.4g} s) does not cover "
                           f"{first:.4g} to {last:.4g} s")
    inside = np.count_nonzero((time >= start) & (time <= start + count * ui))
    if inside < MIN_SAMPLES_PER_UI * count:
        raise MeasureError(f"{inside} samples over {count} bits is too coarse "
                           f"(at least {MIN_SAMPLES_PER_UI} a UI)")


def _labels(bits, count):
    labels = np.asarray(bits)
    if labels.ndim != 1 or labels.size != count:
        raise MeasureError(f"{labels.size} bits given for {count} measured bits")
    if not np.all((labels == 0) | (labels == 1)):
        raise MeasureError("bits must be 0 or 1")
    labels = labels.astype(bool)
    if labels.all() or not labels.any():
        raise MeasureError("the bits must hold both levels")
    return labels


def _best(values, candidates, tolerance):
    """The candidate with the largest value, in the middle of a flat top."""
    peak = values[candidates].max()
    flat = values[candidates] >= peak - tolerance
    first = int(np.argmax(flat))
    last = first
    while last + 1 < flat.size and flat[last + 1]:
        last += 1
    return candidates[(first + last) // 2]


def _run(values, index):
    """First and last index of the positive run of `values` that holds `index`."""
    left, right = index, index
    while left > 0 and values[left - 1] > 0:
        left -= 1
    while right < values.size - 1 and values[right + 1] > 0:
        right += 1
    return left, right


def _edges(values, left, right, phases, points):
    """Phases in UI where the run from `left` to `right` begins and ends, placed between samples."""
    edge_left = phases[left]
    if left > 0:
        edge_left -= values[left] / (values[left] - values[left - 1]) / points
    edge_right = phases[right]
    if right < values.size - 1:
        edge_right += values[right] / (values[right] - values[right + 1]) / points
    return edge_left, edge_right


def _span(values, index, phases, points):
    """Width in UI of the positive run of `values` around `index`, at most 1 UI."""
    if values[index] <= 0:
        return 0.0
    edge_left, edge_right = _edges(values, *_run(values, index), phases, points)
    return float(min(edge_right - edge_left, 1.0))


def _sliced(margin, centre, phases, points):
    """(best index, width in UI) of the widest open run of `margin` that reaches into `centre`.

    The best index is the sample nearest the middle of that run, kept inside
    `centre`. None and 0 when the margin is nowhere positive in `centre`.
    """
    best, width, index = None, 0.0, centre[0]
    while index <= centre[-1]:
        if margin[index] <= 0:
            index += 1
            continue
        left, right = _run(margin, index)
        edge_left, edge_right = _edges(margin, left, right, phases, points)
        span = float(min(edge_right - edge_left, 1.0))
        if best is None or span > width:
            middle = int(np.rint(((edge_left + edge_right) / 2 - phases[0]) * points))
            best, width = int(np.clip(middle, max(left, centre[0]), min(right, centre[-1]))), span
        index = right + 1
    return best, width


def _opening(folded, labels):
    return folded[labels].min(axis=0) - folded[~labels].max(axis=0)


def _mean_labels(folded, centre, phases, points):
    """Label each trace by its side of the mean, at the phase that gives the widest eye.

    Labels taken at a phase inside a crossing can show a full gap about the
    mean for a moment (a late edge still at its old level), so each phase's
    labels are judged by the eye that they give, widest then highest.
    """
    mean = folded[:, centre].mean()
    best, labels = None, None
    for j in centre:
        above = folded[:, j] > mean
        if above.all() or not above.any():
            continue
        opening = _opening(folded, above)
        score = (_span(opening, j, phases, points), opening[j])
        if best is None or score > best:
            best, labels = score, above
    if labels is None:
        raise MeasureError("the waveform never splits about its mean")
    return labels


def measure_eye(time, voltage, ui, start, count, bits=None, points=200, threshold=0.0):
    """Eye height and width of `count` bits starting at `start`, sliced at `threshold`.

    time is in s, voltage and threshold in V. The voltage is differential,
    so a receiver slices it at the default 0 V. Bit k of the measured stretch
    is taken to lie in [start + k*ui, start + (k+1)*ui), give or take a
    fraction of a UI: the best sampling phase is searched over that UI. The
    waveform is resampled at `points` phases a UI.

    Each bit's trace is labelled high or low by `bits` when they are given (one
    0 or 1 a measured bit), so an inverted or misaligned waveform shows a
    closed eye. Without bits, a trace is labelled by its side of the mean at
    the phase whose labels give the widest eye, which cannot tell an inverted
    waveform from a true one.

    Width is the span of phase over which every high trace stays above the
    threshold and every low trace below it, followed across the UI boundary
    and at most 1 UI, as a slicer at that fixed threshold sees it. Where the
    eye opens more than once, the widest such span that reaches into the
    searched UI counts. The best phase is the middle of that span, kept inside
    the searched UI, which is where a receiver's clock recovery centres its
    sampling point between the crossings.

    The inner opening at a phase is the lowest high trace less the highest
    low trace. Height is the inner opening at the best phase. When the eye is
    closed at the threshold, the width is 0 and the best phase is the one of
    largest inner opening, whose height is then zero or less only if no
    threshold opens the eye.

    floating_width_ui is the width at a threshold that follows the phase: the
    span around the phase of largest inner opening over which that opening
    stays positive. It is kept for comparison only.
    """
    time, voltage = waveform(time, voltage)
    threshold = check_number("threshold", threshold)
    if int(points) != points or points < 16:
        raise MeasureError(f"points {points!r} must be a whole number of at least 16")
    points = int(points)
    _check_timing(time, ui, start, count, 1, 1)
    count = int(count)

    # resample every bit from one UI before to one UI after it
    phases = np.arange(-points, 2 * points) / points
    grid = start + (np.arange(count)[:, None] + phases[None, :]) * ui
    folded = np.interp(grid, time, voltage)
    centre = np.arange(points, 2 * points)

    # label the traces
    labels = _labels(bits, count) if bits is not None else _mean_labels(folded, centre, phases, points)

    # find the inner opening and its widest point
    opening = _opening(folded, labels)
    tolerance = 1e-6 * np.ptp(folded)
    floating = _best(opening, centre, tolerance)
    floating_width = _span(opening, floating, phases, points)

    # slice at the fixed threshold
    # The margin must clear a small tolerance, so a trace that lies exactly on the threshold closes the eye.
    margin = np.minimum(folded[labels].min(axis=0) - threshold, threshold - folded[~labels].max(axis=0))
    best, width = _sliced(margin - tolerance, centre, phases, points)
    if best is None:
        best = floating
    return EyeResult(1e3 * float(opening[best]), width, float(phases[best]), floating_width)


def find_start(time, voltage, ui, bits, earliest, latest, points=50):
    """The start time in [earliest, latest] that best lines the waveform up with `bits`.

    The waveform is sampled at the middle of each bit for starts spaced
    ui/points apart, and the start with the largest correlation between the
    samples (less their mean) and the bits (as +1 and -1) is returned, in s.
    """
    time, voltage = waveform(time, voltage)
    if np.ndim(bits) != 1:
        raise MeasureError("bits must be a list")
    labels = _labels(bits, len(bits))
    if not (np.isfinite(earliest) and np.isfinite(latest) and latest >= earliest):
        raise MeasureError(f"search range {earliest!r} to {latest!r} is not valid")
    if int(points) != points or points < 4:
        raise MeasureError(f"points {points!r} must be a whole number of at least 4")
    _check_timing(time, ui, earliest, labels.size, 0, 0)
    _check_timing(time, ui, latest, labels.size, 0, 0)

    # correlate at every candidate start
    starts = earliest + np.arange(int(np.floor((latest - earliest) / ui * points)) + 1) * ui / points
    middles = starts[:, None] + (np.arange(labels.size)[None, :] + 0.5) * ui
    samples = np.interp(middles, time, voltage)
    samples -= samples.mean(axis=1, keepdims=True)
    score = samples @ np.where(labels, 1.0, -1.0)
    best = _best(score, np.arange(starts.size), 1e-6 * np.abs(score).max())
    return float(starts[best])
