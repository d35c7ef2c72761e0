"""Detector-and-pump figures from the pump's output current and the detector's outputs."""

import math

import numpy as np

from measure import MeasureError, crossings


def _series(time, value):
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.ndim != 1 or time.shape != value.shape or len(time) < 2:
        raise MeasureError("need two equal one-dimensional arrays of at least two points")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")
    if not np.all(np.isfinite(value)):
        raise MeasureError("a value is not finite")
    return time, value


def window_charge(time, current, start, stop):
    """Integral of the current from start to stop, with the ends interpolated."""
    time, current = _series(time, current)
    if not start < stop:
        raise MeasureError(f"empty window {start} to {stop}")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start} to {stop} lies outside the data")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    i = np.concatenate(([np.interp(start, time, current)], current[inside], [np.interp(stop, time, current)]))
    return float(np.sum(0.5 * (i[1:] + i[:-1]) * np.diff(t)))


def cycle_charges(time, current, ref_edges, phases, period, guard=0.5e-9):
    """Net charge of one reference period for each measured cycle.

    phases[k] is the fb edge time less the ref edge time of cycle k (positive when ref leads).
    Each window is one period long and opens guard before the earlier of the two edges, so it
    takes the whole of that cycle's pulses and none of the next cycle's."""
    ref_edges, phases = np.asarray(ref_edges, float), np.asarray(phases, float)
    if ref_edges.shape != phases.shape or ref_edges.ndim != 1 or len(ref_edges) == 0:
        raise MeasureError("need one phase for each reference edge")
    if not 0 < guard < period:
        raise MeasureError("the guard must lie inside one period")
    starts = ref_edges + np.minimum(phases, 0.0) - guard
    return np.array([window_charge(time, current, start, start + period) for start in starts])


def mean_cycle_charge(time, current, ref_edges, period, guard=0.5e-9):
    """Mean net charge a period over cycles at zero phase error, one starting at each reference edge."""
    ref_edges = np.asarray(ref_edges, float)
    return float(np.mean(cycle_charges(time, current, ref_edges, np.zeros_like(ref_edges), period, guard)))


def mean_difference(time, a, b, start, stop):
    """Time average of a - b from start to stop."""
    time, a = _series(time, a)
    _, b = _series(time, b)
    return window_charge(time, a - b, start, stop) / (stop - start)


def spread(values):
    """Largest less smallest of at least two values."""
    values = np.asarray(values, float)
    if values.ndim != 1 or len(values) < 2 or not np.all(np.isfinite(values)):
        raise MeasureError("need at least two finite values")
    return float(values.max() - values.min())


def worst_magnitude(values):
    """Largest magnitude among the values."""
    values = np.asarray(values, float)
    if values.ndim != 1 or len(values) == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("need at least one finite value")
    return float(np.max(np.abs(values)))


def line_fit(phases, charges):
    """Least-squares straight line: slope and intercept."""
    phases, charges = np.asarray(phases, float), np.asarray(charges, float)
    if phases.shape != charges.shape or phases.ndim != 1 or len(phases) < 3:
        raise MeasureError("a line needs at least three points")
    if not np.all(np.isfinite(charges)) or np.ptp(phases) == 0:
        raise MeasureError("points unfit for a line")
    slope, intercept = np.polyfit(phases, charges, 1)
    return float(slope), float(intercept)


def _within(phases, charges, span):
    phases, charges = np.asarray(phases, float), np.asarray(charges, float)
    if phases.shape != charges.shape:
        raise MeasureError("phases and charges differ in length")
    keep = np.abs(phases) <= span * (1 + 1e-9)
    if np.count_nonzero(keep) < 3 or phases[keep].min() > -0.9 * span or phases[keep].max() < 0.9 * span:
        raise MeasureError(f"too few points cover -{span} to +{span}")
    return phases[keep], charges[keep]


def inl_pct(phases, charges, span=1e-9):
    """Largest deviation from the fitted line within +-span, in % of the line's charge at span."""
    p, q = _within(phases, charges, span)
    slope, intercept = line_fit(p, q)
    if slope == 0:
        raise MeasureError("the characteristic has no slope")
    return float(100 * np.max(np.abs(q - (slope * p + intercept))) / abs(slope * span))


def zero_gain_ratio(phases, charges, near=50e-12, span=1e-9):
    """Slope within +-near of zero over the slope across +-span."""
    wide, _ = line_fit(*_within(phases, charges, span))
    close, _ = line_fit(*_within(phases, charges, near))
    if wide == 0:
        raise MeasureError("the characteristic has no slope")
    return close / wide


def inversions(phases, charges, full_scale, share=0.02):
    """Steps, in increasing phase, where the charge falls by more than share of full scale."""
    phases, charges = np.asarray(phases, float), np.asarray(charges, float)
    if phases.shape != charges.shape or phases.ndim != 1 or len(phases) < 2:
        raise MeasureError("need equal phase and charge lists")
    if np.any(np.diff(phases) <= 0):
        raise MeasureError("phases must increase")
    if not full_scale > 0:
        raise MeasureError("full scale must be positive")
    return int(np.count_nonzero(np.diff(charges) < -share * full_scale))


def frequency_detect(mean_fb_fast, mean_fb_slow, icp):
    """Worse of the two mean pump currents over Icp, each counted positive in its right direction.

    A fast divider must pull down (negative mean) and a slow one must push up."""
    if not icp > 0:
        raise MeasureError("the pump current must be positive")
    for value in (mean_fb_fast, mean_fb_slow):
        if not math.isfinite(value):
            raise MeasureError("a mean current is not finite")
    return min(-mean_fb_fast / icp, mean_fb_slow / icp)


def tone_amplitude(time, value, freq, start, cycles):
    """Amplitude of the component at freq over whole cycles from start, fitted together with a
    straight-line drift (the net charge of a mismatch ramps the control)."""
    time, value = _series(time, value)
    stop = start + cycles / freq
    if cycles < 1 or start < time[0] or stop > time[-1]:
        raise MeasureError("the window of whole cycles lies outside the data")
    points = 256 * int(cycles)
    t = start + np.arange(points) * (stop - start) / points
    v = np.interp(t, time, value)
    phase = 2 * np.pi * freq * t
    basis = np.column_stack((np.ones(points), t - start, np.cos(phase), np.sin(phase)))
    coefficients = np.linalg.lstsq(basis, v, rcond=None)[0]
    return float(np.hypot(coefficients[2], coefficients[3]))


def spur_dbc(ripple, kvco, fref):
    """Sideband of a sine FM: 20 log10(Kvco A1 / (2 fref)), A1 the ripple's amplitude at fref."""
    if not (ripple > 0 and kvco > 0 and fref > 0):
        raise MeasureError("ripple, Kvco and fref must be positive")
    return 20 * math.log10(kvco * ripple / (2 * fref))


def overlap(time, up, dn, level, start, stop):
    """Time within start..stop during which both outputs stay above level."""
    time, up = _series(time, up)
    _, dn = _series(time, dn)
    if not start < stop or start < time[0] or stop > time[-1]:
        raise MeasureError("the window lies outside the data")
    both = np.minimum(up, dn) - level
    edges = crossings(time, both, 0.0, "both")
    marks = np.concatenate(([start], edges[(edges > start) & (edges < stop)], [stop]))
    middles = 0.5 * (marks[1:] + marks[:-1])
    high = np.interp(middles, time, both) > 0
    return float(np.sum(np.diff(marks)[high]))
