"""Slice model parameters from transistor sweeps."""

from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares

from .errors import MeasureError

CODES = 64
# bisection steps for a half's current, enough for 1e-15 of the bracket
BISECTIONS = 60


@dataclass(frozen=True)
class KneeFit:
    knee_v: float
    conductances: tuple
    worst_error_pct: float


@dataclass(frozen=True)
class LegFit:
    g0: float
    glsb: float


def _array(name, values, size=None):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise MeasureError(f"{name} must be a non-empty list")
    if size is not None and values.size != size:
        raise MeasureError(f"{name} holds {values.size} values, expected {size}")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{name} holds a value that is not finite")
    return values


def _positive(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a number: {value!r}") from None
    if not (np.isfinite(number) and number > 0):
        raise MeasureError(f"{name} must be positive and finite, not {value!r}")
    return number


def triode(v, g, knee_v):
    """Current of legs of small-signal conductance g at voltage v, as the Verilog-A model has it.

    The triode law g*(v - v|v|/(2 knee)) applies to v limited smoothly to
    +-knee, so the current levels off at g*knee/2.
    """
    v = np.asarray(v, dtype=float)
    ratio = (v / knee_v) ** 2
    limited = v / np.sqrt(np.sqrt(1 + ratio * ratio))
    return g * (limited - limited * np.abs(limited) / (2 * knee_v))


def series_current(v_total, r_series, g, knee_v):
    """Current through R_s in series with legs (g, knee_v) with v_total (>= 0) across both, by bisection."""
    v_total = np.asarray(v_total, dtype=float)
    g = np.broadcast_to(np.asarray(g, dtype=float), np.broadcast(v_total, g).shape)
    v_total = np.broadcast_to(v_total, g.shape)
    if np.any(v_total < 0):
        raise MeasureError("the voltage across a half must not be negative")
    low, high = np.zeros(g.shape), v_total / r_series
    for _ in range(BISECTIONS):
        current = (low + high) / 2
        # too much current when the legs cannot carry it at the voltage that R_s leaves them
        excess = current > triode(v_total - current * r_series, g, knee_v)
        high = np.where(excess, current, high)
        low = np.where(excess, low, current)
    return (low + high) / 2


def series_resistance(v_pad, v_drive, current):
    """R_s in ohms from the pad and drive-node voltages and the current from drive node to pad, as a median."""
    v_pad = _array("pad voltage", v_pad)
    v_drive = _array("drive-node voltage", v_drive, v_pad.size)
    current = _array("current", current, v_pad.size)
    if np.any(current == 0):
        raise MeasureError("a current of 0 gives no resistance")
    resistance = (v_drive - v_pad) / current
    if np.any(resistance <= 0):
        raise MeasureError("R_s comes out negative or zero: a current or voltage has the wrong sign")
    return float(np.median(resistance))


def fit_knee(curves, v_max):
    """Shared knee voltage and one conductance a curve from leg I-V curves.

    curves is a list of (voltage, current) pairs across the legs, each at one
    code, with the current positive in the direction of the voltage. Points
    with 0 < v <= v_max are fitted in relative current. Returns a KneeFit
    with the worst relative error over those points in percent.
    """
    v_max = _positive("v_max", v_max)
    kept = []
    for index, (voltage, current) in enumerate(curves):
        voltage = _array(f"voltage of curve {index}", voltage)
        current = _array(f"current of curve {index}", current, voltage.size)
        inside = (voltage > 1e-3 * v_max) & (voltage <= v_max)
        if np.count_nonzero(inside) < 4:
            raise MeasureError(f"curve {index} has {np.count_nonzero(inside)} points in (0, {v_max:g}] V, "
                               f"at least 4 are needed")
        if np.any(current[inside] <= 0):
            raise MeasureError(f"curve {index} has a current of the wrong sign")
        kept.append((voltage[inside], current[inside]))
    if not kept:
        raise MeasureError("no curves to fit")

    def residuals(parameters):
        knee = parameters[-1]
        return np.concatenate([triode(v, g, knee) / i - 1 for (v, i), g in zip(kept, parameters[:-1])])

    # start from the slope of the first points and a knee at the top of the range
    start = [i[0] / v[0] for v, i in kept] + [v_max]
    found = least_squares(residuals, start, bounds=(0, np.inf), x_scale=np.abs(start))
    if not found.success or found.x[-1] <= 0:
        raise MeasureError(f"the knee fit did not converge ({found.message})")
    return KneeFit(float(found.x[-1]), tuple(float(g) for g in found.x[:-1]),
                   float(100 * np.abs(found.fun).max()))


def leg_conductance(current, v_total, r_series, knee_v):
    """Small-signal leg conductance of each point of a sweep, through the triode law.

    current is the half's current with v_total across R_s and the legs; the
    legs see v_total less the drop on R_s.
    """
    current = _array("current", current)
    v_total = np.broadcast_to(np.asarray(v_total, dtype=float), current.shape)
    if np.any(current <= 0):
        raise MeasureError("a half's current must be positive")
    v_legs = v_total - current * r_series
    if np.any(v_legs <= 0):
        raise MeasureError("R_s takes the whole voltage at some code: R_s is too large for these currents")
    return current / triode(v_legs, 1.0, knee_v)


def fit_legs(conductance_sets):
    """G0 and G_lsb of g = G0 + (code + half/2) G_lsb, from sweeps of all 64 codes.

    conductance_sets is a list of (conductances, half) with half 1 for a
    sweep with the half unit on and 0 without. The fit weighs each point by
    its relative error.
    """
    rows, values = [], []
    for index, (conductance, half) in enumerate(conductance_sets):
        conductance = _array(f"conductance sweep {index}", conductance, CODES)
        if half not in (0, 1):
            raise MeasureError(f"half must be 0 or 1, not {half!r}")
        if np.any(conductance <= 0):
            raise MeasureError(f"conductance sweep {index} holds a value of 0 or less")
        rows.append(np.column_stack([np.ones(CODES), np.arange(CODES) + 0.5 * half]) / conductance[:, None])
        values.append(np.ones(CODES))
    if not rows:
        raise MeasureError("no sweeps to fit")
    (g0, glsb), *_ = np.linalg.lstsq(np.vstack(rows), np.concatenate(values), rcond=None)
    if g0 <= 0 or glsb <= 0:
        raise MeasureError(f"the leg fit gives G0 {g0:.4g} S and G_lsb {glsb:.4g} S, which must be positive")
    return LegFit(float(g0), float(glsb))


def sweep_errors(measured_ohm, model_ohm):
    """Worst (largest magnitude, with its sign) and RMS error of the model against the sweep, in percent."""
    measured = _array("measured resistance", measured_ohm)
    model = _array("model resistance", model_ohm, measured.size)
    if np.any(measured <= 0):
        raise MeasureError("a measured resistance is 0 or less")
    error = 100 * (model / measured - 1)
    worst = error[np.argmax(np.abs(error))]
    return float(worst), float(np.sqrt(np.mean(error ** 2)))


def smallest_step(conductance):
    """Smallest step of a conductance from one code to the next, over the mean step of the sweep.

    A binary-weighted half gives about 1 at every step. A leg of the wrong
    size shows as a step well below 1 where that leg turns on, and below 0
    where the conductance falls as the code rises.
    """
    conductance = _array("conductance", conductance, CODES)
    mean = (conductance[-1] - conductance[0]) / (CODES - 1)
    if mean <= 0:
        raise MeasureError("the conductance does not rise from code 0 to code 63")
    return float(np.min(np.diff(conductance)) / mean)


def trim_codes(zq_ohm, copy_ohm, pulldown_ohm, reference_ohm=600.0):
    """Codes that the search settles at: the PMOS code against the reference, then the NMOS code against the copy.

    Each list holds a half's resistance at codes 0 to 63 with its end at
    VDD/2. A bit stays set while the half is at least as resistive as its
    reference, so each code is the largest at which it still is. A code of
    -1 means that even code 0 is too strong.
    """
    zq = _array("zq pull-up", zq_ohm, CODES)
    copy = _array("pull-up copy", copy_ohm, CODES)
    pulldown = _array("pull-down", pulldown_ohm, CODES)
    reference_ohm = _positive("reference", reference_ohm)

    def search(resistance, target):
        weaker = np.flatnonzero(resistance >= target)
        return int(weaker.max()) if weaker.size else -1

    code_p = search(zq, reference_ohm)
    code_n = search(pulldown, copy[max(code_p, 0)])
    return code_p, code_n


def match_pole(taus, edges, target):
    """The pole that gives the target edge time, linearly between the two grid points around it.

    taus must rise, and the edge times with them.
    """
    taus = _array("poles", taus)
    edges = _array("edge times", edges, taus.size)
    target = _positive("target edge time", target)
    if taus.size < 2 or np.any(np.diff(taus) <= 0):
        raise MeasureError("the poles must be at least two and rising")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError("the edge time does not rise with the pole")
    if not edges[0] <= target <= edges[-1]:
        raise MeasureError(f"the target edge {target * 1e12:.1f} ps lies outside the grid's "
                           f"{edges[0] * 1e12:.1f} to {edges[-1] * 1e12:.1f} ps")
    return float(np.interp(target, edges, taus))
