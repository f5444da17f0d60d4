"""Edge time and crossing jitter tests."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError, crossing_jitter, edge_times, prbs7  # noqa: E402

UI = 250e-12
T0 = 2e-9
VDD = 1.08
BITS = np.array([1, 0] * 4 + prbs7() + [0, 0, 1, 1])
FIRST, COUNT = 8, 127
START = T0 + FIRST * UI
STOP = START + COUNT * UI


def runs_around(bits, k):
    """Lengths of the runs of equal bits that end at bit k - 1 and start at bit k."""
    before, after = 1, 1
    while k - before - 1 >= 0 and bits[k - before - 1] == bits[k - 1]:
        before += 1
    while k + after < len(bits) and bits[k + after] == bits[k]:
        after += 1
    return before, after


def judged(bits, rising):
    """Boundaries of the edges between runs of two or more bits inside the window."""
    return [k for k in range(1, len(bits)) if bits[k] != bits[k - 1] and bool(bits[k]) == rising
            and min(runs_around(bits, k)) >= 2 and FIRST <= k < FIRST + COUNT]


def pad(bits, ramp, common=0.6, swing=0.3, step=1e-12):
    """A pad at 6 dB de-emphasis: common + swing (0.75 b[k] - 0.25 b[k-1]) with b = +-1.

    Every change of level is a linear ramp from the bit boundary, ramp(k) long
    (0 to 100%) at a transition and 20 ps at a de-emphasis step, so a
    transition's 20 to 80% time between its own levels is 0.6 ramp(k).
    """
    signs = 2 * np.asarray(bits) - 1
    levels = common + swing * (0.75 * signs - 0.25 * np.concatenate([[signs[0]], signs[:-1]]))
    times, values = [T0 - 2 * UI], [levels[0]]
    for k in range(1, len(bits)):
        if levels[k] != levels[k - 1]:
            length = ramp(k) if bits[k] != bits[k - 1] else 20e-12
            times += [T0 + k * UI, T0 + k * UI + length]
            values += [levels[k - 1], levels[k]]
    times.append(T0 + (len(bits) + 2) * UI)
    values.append(values[-1])
    time = np.arange(times[0], times[-1], step)
    return time, np.interp(time, times, values)


def slewed(bits, rise_slew, fall_slew, step=1e-12):
    """A rail-to-rail logic node that moves towards each bit's rail at a fixed slew rate in V/s."""
    time = np.arange(T0 - 2 * UI, T0 + (len(bits) + 2) * UI, step)
    index = np.clip(np.floor((time - T0) / UI).astype(int), 0, len(bits) - 1)
    targets = VDD * np.asarray(bits)[index]
    voltage = np.empty_like(time)
    level = targets[0]
    for i, target in enumerate(targets):
        level += np.clip(target - level, -fall_slew * step, rise_slew * step)
        voltage[i] = level
    return time, voltage


def trapezoid(bits, rise_at, fall_at, late_rise=0.0, late_fall=0.0, rise=20e-12, fall=20e-12, step=1e-12):
    """Rail-to-rail NRZ whose rising and falling ramps are centred rise_at and fall_at after each boundary.

    A ramp comes late_rise or late_fall later still after a run of two or
    more bits, so at VDD/2 every crossing lies rise_at, fall_at, or that plus
    its lateness, off the grid of boundaries.
    """
    times, values = [T0 - 2 * UI], [VDD * bits[0]]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            length = rise if bits[k] else fall
            centre = T0 + k * UI + (rise_at if bits[k] else fall_at)
            if k >= 2 and bits[k - 2] == bits[k - 1]:
                centre += late_rise if bits[k] else late_fall
            times += [centre - length / 2, centre + length / 2]
            values += [VDD * bits[k - 1], VDD * bits[k]]
    times.append(T0 + (len(bits) + 2) * UI)
    values.append(values[-1])
    time = np.arange(times[0], times[-1], step)
    return time, np.interp(time, times, values)


# edge times between local levels
@pytest.mark.parametrize("rise, fall", [(50e-12, 30e-12), (30e-12, 50e-12)])
def test_pad_edges(rise, fall):
    # edges next to a single bit are slow and must not be judged
    def ramp(k):
        if min(runs_around(BITS, k)) < 2:
            return 90e-12
        return rise if BITS[k] else fall

    result = edge_times(*pad(BITS, ramp), UI, START, STOP)
    print(result)
    assert result.rise_s == pytest.approx(0.6 * rise, abs=0.2e-12)
    assert result.fall_s == pytest.approx(0.6 * fall, abs=0.2e-12)
    assert result.rises == len(judged(BITS, True))
    assert result.falls == len(judged(BITS, False))
    assert result.rises >= 4 and result.falls >= 4


@pytest.mark.parametrize("slow_rise", ["early", "late"])
def test_slowest_edge_in_both_orders(slow_rise):
    rises, falls = judged(BITS, True), judged(BITS, False)
    slow = {rises[0] if slow_rise == "early" else rises[-1]: 80e-12,
            falls[-1] if slow_rise == "early" else falls[0]: 70e-12}

    def ramp(k):
        return slow.get(k, 40e-12)

    result = edge_times(*pad(BITS, ramp), UI, START, STOP)
    print(slow_rise, result)
    assert result.rise_s == pytest.approx(48e-12, abs=0.2e-12)
    assert result.fall_s == pytest.approx(42e-12, abs=0.2e-12)


def test_edges_outside_the_window_are_not_judged():
    rises = judged(BITS, True)
    time, voltage = pad(BITS, lambda k: 90e-12 if k < rises[0] or k > rises[-1] else 40e-12)
    result = edge_times(time, voltage, UI, T0 + rises[0] * UI - UI / 2, T0 + rises[-1] * UI + UI / 2)
    assert result.rise_s == pytest.approx(24e-12, abs=0.2e-12)
    assert result.fall_s == pytest.approx(24e-12, abs=0.2e-12)


def test_local_levels_follow_an_offset():
    time, voltage = pad(BITS, lambda k: 50e-12)
    shifted = edge_times(time, voltage + 0.2, UI, START, STOP)
    assert shifted.rise_s == pytest.approx(30e-12, abs=0.2e-12)
    assert shifted.fall_s == pytest.approx(30e-12, abs=0.2e-12)


@pytest.mark.parametrize("rise_tau, fall_tau", [(20e-12, 12e-12), (12e-12, 20e-12)])
def test_exponential_pad_edges(rise_tau, fall_tau):
    # a first-order edge takes tau ln 4 from 20 to 80%, once it has settled at both ends
    time, steps = pad(BITS, lambda k: 0.0)
    voltage, level = np.empty_like(steps), steps[0]
    for i, target in enumerate(steps):
        tau = rise_tau if target > level else fall_tau
        level += (target - level) * -np.expm1(-1e-12 / tau)
        voltage[i] = level
    result = edge_times(time, voltage, UI, START, STOP)
    print(result)
    assert result.rise_s == pytest.approx(rise_tau * np.log(4), rel=0.01)
    assert result.fall_s == pytest.approx(fall_tau * np.log(4), rel=0.01)


# edge times between the rails
@pytest.mark.parametrize("rise_ps, fall_ps", [(400, 200), (200, 400)])
def test_logic_edges_between_the_rails(rise_ps, fall_ps):
    # a full swing takes rise_ps or fall_ps, so a single bit falls short of the far rail
    time, voltage = slewed(BITS, VDD / (rise_ps * 1e-12), VDD / (fall_ps * 1e-12))
    result = edge_times(time, voltage, UI, START, STOP, levels=(0.0, VDD))
    print(result)
    assert result.rise_s == pytest.approx(0.6 * rise_ps * 1e-12, abs=0.2e-12)
    assert result.fall_s == pytest.approx(0.6 * fall_ps * 1e-12, abs=0.2e-12)


def test_logic_edges_at_a_tenth_of_the_swing():
    # levels 0 to VDD against 0.1 VDD to 0.9 VDD: the 20 and 80% points move, a factor of 0.8
    time, voltage = slewed(BITS, VDD / 100e-12, VDD / 100e-12)
    full = edge_times(time, voltage, UI, START, STOP, levels=(0.0, VDD))
    inner = edge_times(time, voltage, UI, START, STOP, levels=(0.1 * VDD, 0.9 * VDD))
    assert full.rise_s == pytest.approx(60e-12, abs=0.2e-12)
    assert inner.rise_s == pytest.approx(48e-12, abs=0.2e-12)


def test_edge_that_never_reaches_the_rail_fails():
    # the node swings to 0.7 VDD only, so a judged rising edge never gets to 80%
    time, voltage = slewed(BITS, VDD / 100e-12, VDD / 100e-12)
    with pytest.raises(MeasureError):
        edge_times(time, 0.7 * voltage, UI, START, STOP, levels=(0.0, VDD), threshold=0.3 * VDD)


# crossing jitter
@pytest.mark.parametrize("rise_at, fall_at", [(10e-12, -20e-12), (-20e-12, 10e-12)])
def test_jitter_of_skewed_and_late_crossings(rise_at, fall_at):
    # crossings at -20, -5, 10 and 25 ps about the grid, which wraps at the boundaries
    time, voltage = trapezoid(BITS, rise_at, fall_at, late_rise=15e-12, late_fall=15e-12)
    jitter = crossing_jitter(time, voltage, UI, VDD / 2, START, STOP)
    print(f"{jitter * 1e12:.3f} ps")
    assert jitter == pytest.approx(45e-12, abs=0.1e-12)


@pytest.mark.parametrize("late_rise, late_fall", [(40e-12, 15e-12), (15e-12, 40e-12)])
def test_jitter_of_one_kind_of_edge(late_rise, late_fall):
    time, voltage = trapezoid(BITS, 10e-12, -20e-12, late_rise=late_rise, late_fall=late_fall)
    spreads = [crossing_jitter(time, voltage, UI, VDD / 2, START, STOP, edges)
               for edges in ("rising", "falling", "both")]
    print([f"{spread * 1e12:.3f} ps" for spread in spreads])
    assert spreads[0] == pytest.approx(late_rise, abs=0.1e-12)
    assert spreads[1] == pytest.approx(late_fall, abs=0.1e-12)
    assert spreads[2] == pytest.approx(max(10e-12 + late_rise, -20e-12 + late_fall) + 20e-12, abs=0.1e-12)


@pytest.mark.parametrize("fraction, spread_ps", [(0.25, 5), (0.5, 10), (0.75, 25)])
def test_jitter_depends_on_the_threshold(fraction, spread_ps):
    # 40 ps rising and 20 ps falling ramps, both starting at the boundary
    time, voltage = trapezoid(BITS, 20e-12, 10e-12, rise=40e-12, fall=20e-12)
    jitter = crossing_jitter(time, voltage, UI, fraction * VDD, START, STOP)
    assert jitter == pytest.approx(spread_ps * 1e-12, abs=0.1e-12)


def test_no_jitter_on_the_grid():
    time, voltage = trapezoid(BITS, 0.0, 0.0)
    assert crossing_jitter(time, voltage, UI, VDD / 2, START, STOP) == pytest.approx(0, abs=0.05e-12)


def test_jitter_outside_the_window_is_not_counted():
    time, voltage = trapezoid(BITS, 0.0, 0.0)
    glitch = (time > START - 3 * UI - 30e-12) & (time < START - 3 * UI + 30e-12)
    voltage = np.where(glitch, VDD - voltage, voltage)
    assert crossing_jitter(time, voltage, UI, VDD / 2, START, STOP) == pytest.approx(0, abs=0.05e-12)
    assert crossing_jitter(time, voltage, UI, VDD / 2, START - 4 * UI, STOP) > 20e-12


# garbled or short input
def test_garbled_input_fails():
    time, voltage = slewed(BITS, VDD / 100e-12, VDD / 100e-12)
    good = (UI, START, STOP)
    cases = {
        "empty": ([], [], *good),
        "nan": (time, np.where(time > START + 3 * UI, np.nan, voltage), *good),
        "lengths": (time, voltage[:-1], *good),
        "backwards": (time[::-1], voltage, *good),
        "zero ui": (time, voltage, 0.0, START, STOP),
        "empty window": (time, voltage, UI, STOP, START),
        "window past the end": (time, voltage, UI, START, time[-1] + UI),
        "window between samples": (time[::1000], voltage[::1000], UI, START + 1e-13, START + 2e-13),
        "no edge": (time, np.full_like(time, 0.3), *good),
        "one edge": (time, VDD * (time > START + 10 * UI), *good),
    }
    for name, arguments in cases.items():
        with pytest.raises(MeasureError):
            edge_times(*arguments, levels=(0.0, VDD))
        with pytest.raises(MeasureError):
            crossing_jitter(arguments[0], arguments[1], arguments[2], VDD / 2, *arguments[3:])
        print(f"{name}: rejected")
    for levels in [(VDD, 0.0), (0.0, np.nan), (0.0,), "ab", 5]:
        with pytest.raises(MeasureError):
            edge_times(time, voltage, *good, levels=levels)
    with pytest.raises(MeasureError):
        crossing_jitter(time, voltage, UI, np.nan, START, STOP)
    with pytest.raises(MeasureError):
        crossing_jitter(time, voltage, UI, 2 * VDD, START, STOP)
    with pytest.raises(MeasureError):
        crossing_jitter(time, voltage, UI, VDD / 2, START, STOP, "up")
    with pytest.raises(MeasureError):
        crossing_jitter(time, VDD * (time > START + 10 * UI), UI, VDD / 2, START, STOP, "falling")
