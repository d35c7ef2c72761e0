"""Static error figures: comparator offset, the trim's code search, and the error at a lock point."""

import math

import numpy as np

import pfdcp_measure as pm
from measure import MeasureError

LOWEST_CODE, HIGHEST_CODE, NOMINAL_CODE = 0, 31, 16
MOST_STEPS = 16


def comparator_offset(differences, above, overlap=0.5e-3):
    """The comparator's offset from decisions on known input differences, with the two differences
    that bound it: the highest decided below and the lowest decided above. The comparator decides
    either way within a few tens of microvolts of its threshold, so these two may cross by up to
    overlap, and the offset is taken halfway between them. A wider crossing raises."""
    differences = np.asarray(differences, float)
    above = np.asarray(above, bool)
    if differences.ndim != 1 or differences.shape != above.shape or len(differences) == 0:
        raise MeasureError("need one decision for each input difference")
    if not np.all(np.isfinite(differences)):
        raise MeasureError("an input difference is not finite")
    if above.all() or not above.any():
        raise MeasureError("every decision went one way, so the offset is not bounded")
    below_top, above_bottom = float(differences[~above].max()), float(differences[above].min())
    if below_top - above_bottom > overlap:
        raise MeasureError(f"decided below at {below_top * 1e3:.3f} mV but above at {above_bottom * 1e3:.3f} mV")
    return 0.5 * (below_top + above_bottom), below_top, above_bottom


def walk(first_above):
    """The codes the trim steps through from the nominal one, down when its first decision is above,
    MOST_STEPS steps at most and held at the ends of the range."""
    step = -1 if first_above else 1
    end = min(HIGHEST_CODE, max(LOWEST_CODE, NOMINAL_CODE + MOST_STEPS * step))
    return list(range(NOMINAL_CODE, end + step, step))


def next_trim_code(steps, threshold, drift_per_code_guess):
    """The code the trim chooses, as (code, failed), or the next code to integrate, as (code, None).

    steps maps each integrated code to (drift of tcap against vctrl, decision above). The trim walks
    one code at a time from the nominal one against its first decision and keeps the first code
    decided the other way; it fails at the walk's end. The drift rises with the code, so only the
    codes between the last known on the first side and the first known across are left, and a
    straight line through the drifts, crossing the threshold, picks among them."""
    if NOMINAL_CODE not in steps:
        return NOMINAL_CODE, None
    if not all(math.isfinite(drift) for drift, _ in steps.values()) or not math.isfinite(threshold):
        raise MeasureError("a drift or the threshold is not finite")
    first_above = steps[NOMINAL_CODE][1]
    codes = walk(first_above)
    outside = [code for code in steps if code not in codes]
    if outside:
        raise MeasureError(f"codes {outside} lie outside the walk")
    same = [index for index, code in enumerate(codes) if code in steps and steps[code][1] == first_above]
    across = [index for index, code in enumerate(codes) if code in steps and steps[code][1] != first_above]
    last_same = max(same)
    first_across = min(across) if across else None
    if first_across is not None and first_across < last_same:
        raise MeasureError("the decisions do not follow the code")
    if first_across == last_same + 1:
        return codes[first_across], False
    if first_across is None and last_same == len(codes) - 1:
        return codes[-1], True

    known = sorted(steps)
    drifts = np.array([steps[code][0] for code in known])
    if len(known) >= 2:
        slope, intercept = np.polyfit(np.array(known, float), drifts, 1)
        if slope <= 0:
            raise MeasureError("the drift does not rise with the code")
        balance = (threshold - intercept) / slope
    else:
        balance = NOMINAL_CODE + (threshold - drifts[0]) / drift_per_code_guess
    step = codes[1] - codes[0]
    index = (math.ceil(balance) if step > 0 else math.floor(balance)) - NOMINAL_CODE
    top = first_across - 1 if first_across is not None else len(codes) - 1
    return codes[min(max(index * step, last_same + 1), top)], None


def drift_per_code(drifts):
    """Slope of a straight line through the drifts over their codes."""
    if len(drifts) < 2:
        raise MeasureError("the drift per code needs integrations at two codes at least")
    codes = np.array(sorted(drifts), float)
    slope, _ = np.polyfit(codes, [drifts[code] for code in sorted(drifts)], 1)
    return float(slope)


def lock_point_error(time, current, ref_edges, phases, zero_cycles, gain_cycles, period, guard):
    """Static phase error at a lock point: the net charge a cycle at zero phase error, the mean over
    zero_cycles, through the gain, the slope of a straight line through the charges of gain_cycles,
    whose phases must lie on both sides of zero. Cycles index ref_edges. Returns the error, the
    charge, the gain and the phase at which that line crosses zero."""
    ref_edges, phases = np.asarray(ref_edges, float), np.asarray(phases, float)
    zero_cycles, gain_cycles = list(zero_cycles), list(gain_cycles)
    if not zero_cycles or len(gain_cycles) < 3:
        raise MeasureError("need zero-error cycles and three gain cycles at least")
    if not phases[gain_cycles].min() < 0 < phases[gain_cycles].max():
        raise MeasureError("the gain cycles' phases do not straddle zero")
    zero = pm.cycle_charges(time, current, ref_edges[zero_cycles], phases[zero_cycles], period, guard)
    charges = pm.cycle_charges(time, current, ref_edges[gain_cycles], phases[gain_cycles], period, guard)
    gain, intercept = pm.line_fit(phases[gain_cycles], charges)
    if gain <= 0:
        raise MeasureError(f"the net charge falls with the phase ({gain:.3g} C/s)")
    charge = float(np.mean(zero))
    return float(np.mean(phases[zero_cycles])) - charge / gain, charge, gain, -intercept / gain


def worst_magnitude(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, float)
    if values.ndim != 1 or len(values) == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no finite values to take the worst of")
    return float(values[np.argmax(np.abs(values))])
