"""Trim figures: code search on the trim capacitor, and static phase error from the pump's net charge."""

import numpy as np

import pfdcp_measure as pm
from measure import MeasureError, crossings

CODE_BITS = 5


def code_at(time, bits, supply, when):
    """The code that the trim bits (least significant first) hold at a time. A bit between 10 %
    and 90 % of the supply raises."""
    code = 0
    for weight, bit in enumerate(bits):
        level = float(np.interp(when, time, bit))
        if 0.1 * supply < level < 0.9 * supply:
            raise MeasureError(f"trim bit {weight} at {level:.3f} V at {when * 1e9:.2f} ns")
        code |= (level > supply / 2) << weight
    return code


def integrations(time, trim_mode, tcap, bits, supply, period, cycles=32, delay=1e-9):
    """Code and tcap drift of each integration: the drift runs over `cycles` periods from `delay`
    after trim_mode rises, which is after that edge's pump pulses. An integration cut short raises."""
    rises = crossings(time, trim_mode, supply / 2, "rise")
    falls = crossings(time, trim_mode, supply / 2, "fall")
    if len(rises) == 0:
        raise MeasureError("trim_mode never rose")
    codes, drifts = [], []
    for rise in rises:
        start, stop = rise + delay, rise + delay + cycles * period
        later = falls[falls > rise]
        if not len(later) or later[0] < stop:
            raise MeasureError(f"integration from {rise * 1e9:.1f} ns shorter than {cycles} cycles")
        codes.append(code_at(time, bits, supply, start))
        drifts.append(float(np.interp(stop, time, tcap) - np.interp(start, time, tcap)))
    return np.array(codes), np.array(drifts)


def drift_per_code(codes, drifts):
    """Slope of the drift over the code, from a straight line through every integration."""
    codes, drifts = np.asarray(codes, float), np.asarray(drifts, float)
    if codes.shape != drifts.shape or len(np.unique(codes)) < 2:
        raise MeasureError("the drift per code needs integrations at two codes at least")
    slope, _ = np.polyfit(codes, drifts, 1)
    return float(slope)


def edge_phases(time, ref, fb, level, ref_edges, reach=1e-9):
    """fb rising edge less ref rising edge near each expected ref edge (positive when ref leads).
    An edge missing within reach raises."""
    ref_rises = crossings(time, ref, level, "rise")
    fb_rises = crossings(time, fb, level, "rise")
    phases = []
    for expected in np.asarray(ref_edges, float):
        near_ref = ref_rises[np.abs(ref_rises - expected) < reach]
        if len(near_ref) != 1:
            raise MeasureError(f"{len(near_ref)} ref edges near {expected * 1e9:.2f} ns")
        near_fb = fb_rises[np.abs(fb_rises - near_ref[0]) < reach]
        if len(near_fb) != 1:
            raise MeasureError(f"{len(near_fb)} fb edges near {expected * 1e9:.2f} ns")
        phases.append(near_fb[0] - near_ref[0])
    return np.array(phases)


def zero_charge_phase(phases, charges):
    """Phase at which the straight line through the cycles' net charges crosses zero. The charge
    must rise with the phase, as ref leading pushes up."""
    slope, intercept = pm.line_fit(phases, charges)
    if slope <= 0:
        raise MeasureError(f"net charge falls with the phase ({slope:.3g} C/s)")
    return -intercept / slope, slope


def worst_magnitude(values):
    values = np.asarray(values, float)
    if values.ndim != 1 or len(values) == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no finite values to take the worst of")
    return float(np.max(np.abs(values)))
