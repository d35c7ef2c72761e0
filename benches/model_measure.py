"""Loop model inputs from block runs: lock points, control input, filter, pump and divider headroom."""

import math
import re

import numpy as np

from measure import MeasureError, crossings

# band search aims at the centre of a 0.5 % down-spread
SPREAD = 0.005


def _curve(vctrl, freq):
    vctrl, freq = np.asarray(vctrl, float), np.asarray(freq, float)
    if vctrl.ndim != 1 or vctrl.shape != freq.shape or len(vctrl) < 3:
        raise MeasureError("a tuning curve needs at least three points of control and frequency")
    if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(freq)) and np.all(freq > 0)):
        raise MeasureError("a tuning curve holds a point that is not a finite positive frequency")
    order = np.argsort(vctrl)
    vctrl, freq = vctrl[order], freq[order]
    if np.any(np.diff(vctrl) <= 0):
        raise MeasureError("a tuning curve has two points at one control")
    return vctrl, freq


def _local_fit(vctrl, freq, near):
    """Parabola through the three points nearest a control."""
    nearest = np.sort(np.argsort(np.abs(vctrl - near))[:3])
    return np.polyfit(vctrl[nearest], freq[nearest], 2)


def curve_at(vctrl, freq, control):
    """Frequency of a tuning curve at a control inside its points, from a local parabola."""
    vctrl, freq = _curve(vctrl, freq)
    if not vctrl[0] <= control <= vctrl[-1]:
        raise MeasureError(f"{control:.4f} V lies outside the curve's points {vctrl[0]:.4f} to {vctrl[-1]:.4f} V")
    return float(np.polyval(_local_fit(vctrl, freq, control), control))


def lock_point(vctrl, freq, target):
    """Control at which a rising tuning curve reaches the target, and the gain there."""
    vctrl, freq = _curve(vctrl, freq)
    if np.any(np.diff(freq) <= 0):
        raise MeasureError("the tuning curve does not rise with the control")
    if not freq[0] <= target <= freq[-1]:
        raise MeasureError(f"{target / 1e9:.4f} GHz lies outside the band's {freq[0] / 1e9:.4f} "
                           f"to {freq[-1] / 1e9:.4f} GHz")
    guess = float(np.interp(target, freq, vctrl))
    fit = _local_fit(vctrl, freq, guess)
    roots = np.roots(fit - np.array([0, 0, target]))
    roots = roots[np.isreal(roots)].real
    # the parabola's root nearest the straight-line guess
    if len(roots) == 0:
        raise MeasureError("the local fit never reaches the target")
    control = float(roots[np.argmin(np.abs(roots - guess))])
    if abs(control - guess) > np.max(np.diff(vctrl)):
        raise MeasureError(f"the local fit reaches the target at {control:.4f} V, far from {guess:.4f} V")
    return control, float(np.polyval(np.polyder(fit), control))


def pick_band(curves, vmid, target, spread=SPREAD):
    """Band whose frequency at vmid lies nearest the centre of a down-spread below the target.

    curves maps each band to its (vctrl, frequency) points."""
    if not curves:
        raise MeasureError("no tuning curves")
    centre = target * (1 - spread / 2)
    at_mid = {band: curve_at(vctrl, freq, vmid) for band, (vctrl, freq) in curves.items()}
    return min(at_mid, key=lambda band: abs(at_mid[band] - centre)), at_mid


# control input of the running oscillator

def period_means(time, value, tank, t_from=0.0):
    """Mean of a waveform over each whole tank period after t_from, and each period's middle."""
    time, value, tank = (np.asarray(array, float) for array in (time, value, tank))
    if time.ndim != 1 or time.shape != value.shape or time.shape != tank.shape:
        raise MeasureError("period_means needs three equal one-dimensional arrays")
    if not np.all(np.isfinite(value)):
        raise MeasureError("a value is not finite")
    rises = crossings(time, tank, 0.0, "rise")
    rises = rises[rises >= t_from]
    if len(rises) < 3:
        raise MeasureError(f"{len(rises)} tank periods after {t_from:.4g} s, too few")
    integral = np.concatenate(([0.0], np.cumsum(0.5 * (value[1:] + value[:-1]) * np.diff(time))))
    at = np.interp(rises, time, integral)
    return 0.5 * (rises[1:] + rises[:-1]), np.diff(at) / np.diff(rises)


def _ramp_basis(time, turns, slopes, tau):
    """Columns of the control current model: steady leakage and its drift, the settling of the start,
    the ramp's slope, and the slices' approach to their full capacitance after each change of slope."""
    slope = np.zeros_like(time)
    lagging = np.zeros_like(time)
    previous = 0.0
    for turn, value in zip(turns, slopes):
        after = time >= turn
        slope[after] = value
        lagging[after] += (value - previous) * np.exp(-(time[after] - turn) / tau)
        previous = value
    return np.column_stack((np.ones_like(time), time - time[0], np.exp(-time / tau), slope, lagging))


def _ramp_fit(time, current, turns, slopes, tau):
    basis = _ramp_basis(time, turns, slopes, tau)
    coefficients, *_ = np.linalg.lstsq(basis, current, rcond=None)
    residual = current - basis @ coefficients
    return float(np.sqrt(np.mean(residual ** 2))), coefficients


def control_input(time, current, turns, slopes, tau_range=(4e-9, 200e-9), guard=5e-9):
    """Capacitance and leakage of the control input from its current under a piecewise ramp.

    current is the current that the control source delivers into the input, averaged over each tank
    period, at the given times. The control is held until turns[0], and its slope (V/s) changes to
    slopes[k] at turns[k]. Each varactor gate hangs on a bias resistor, so after a change of slope the
    slices' share of the current settles with that resistor's time constant, which is fitted beside a
    steady current, a linear drift and the settling of the start. The full capacitance is the ramp
    term's coefficient. The leakage is the mean current while the control is held.
    Points within `guard` of a turn are left out, because the control source and C2 take a few ns
    to follow a change of slope."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    turns, slopes = np.asarray(turns, float), np.asarray(slopes, float)
    if time.ndim != 1 or time.shape != current.shape or len(time) < 20:
        raise MeasureError("control_input needs equal time and current series of 20 points or more")
    if not (np.all(np.isfinite(current)) and np.all(np.diff(time) > 0)):
        raise MeasureError("the control current is not finite or its time does not increase")
    if len(turns) < 2 or turns.shape != slopes.shape or np.any(np.diff(turns) <= 0):
        raise MeasureError("the ramp needs at least two increasing turns, each with a slope")
    if turns[0] <= time[0] or turns[-1] >= time[-1] or np.count_nonzero(slopes) == 0:
        raise MeasureError("the ramp's turns must lie inside the data, with a slope that is not zero")
    keep = np.all(np.abs(time[:, None] - turns[None, :]) >= guard, axis=1)
    time, current = time[keep], current[keep]
    held = time < turns[0]
    if np.count_nonzero(held) < 5:
        raise MeasureError("fewer than five points while the control is held, so no leakage")
    # log grid for the settling time, then a golden section about the best
    grid = np.geomspace(*tau_range, 48)
    errors = [_ramp_fit(time, current, turns, slopes, tau)[0] for tau in grid]
    best = int(np.argmin(errors))
    low, high = np.log(grid[max(best - 1, 0)]), np.log(grid[min(best + 1, len(grid) - 1)])
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(40):
        first, second = high - ratio * (high - low), low + ratio * (high - low)
        if _ramp_fit(time, current, turns, slopes, math.exp(first))[0] < \
                _ramp_fit(time, current, turns, slopes, math.exp(second))[0]:
            high = second
        else:
            low = first
    tau = math.exp((low + high) / 2)
    _, coefficients = _ramp_fit(time, current, turns, slopes, tau)
    return float(coefficients[3]), float(np.mean(current[held])), tau


# loop filter

def _filter_admittance(omega, c1, c2, tau):
    return 1j * omega * c2 + 1j * omega * c1 / (1 + 1j * omega * tau)


def _filter_fit(omega, admittance, tau):
    basis = np.column_stack((1j * omega, 1j * omega / (1 + 1j * omega * tau)))
    # each point weighted by its own size, so every frequency counts alike
    weight = 1 / np.abs(admittance)
    stacked = basis * weight[:, None]
    target = admittance * weight
    real = np.vstack((stacked.real, stacked.imag))
    (c2, c1), *_ = np.linalg.lstsq(real, np.concatenate((target.real, target.imag)), rcond=None)
    error = np.abs(_filter_admittance(omega, c1, c2, tau) - admittance) * weight
    return float(np.sqrt(np.mean(error ** 2))), float(c1), float(c2)


def filter_parts(freq, admittance, most_error=0.05):
    """R1, C1 and C2 of a series R1 C1 branch beside C2, fitted to the admittance at vctrl.

    A fit whose RMS error exceeds most_error of the admittance raises, since the block is then no
    such filter."""
    freq, admittance = np.asarray(freq, float), np.asarray(admittance, complex)
    if freq.ndim != 1 or freq.shape != admittance.shape or len(freq) < 6:
        raise MeasureError("the filter fit needs six or more frequencies, each with an admittance")
    if not (np.all(np.isfinite(freq)) and np.all(freq > 0) and np.all(np.isfinite(admittance))):
        raise MeasureError("a frequency or admittance is not finite")
    if np.any(np.abs(admittance) == 0):
        raise MeasureError("an admittance is zero")
    omega = 2 * np.pi * freq
    grid = np.geomspace(0.1 / omega.max(), 10 / omega.min(), 200)
    errors = [_filter_fit(omega, admittance, tau)[0] for tau in grid]
    best = int(np.argmin(errors))
    low, high = np.log(grid[max(best - 1, 0)]), np.log(grid[min(best + 1, len(grid) - 1)])
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        first, second = high - ratio * (high - low), low + ratio * (high - low)
        if _filter_fit(omega, admittance, math.exp(first))[0] < _filter_fit(omega, admittance, math.exp(second))[0]:
            high = second
        else:
            low = first
    tau = math.exp((low + high) / 2)
    error, c1, c2 = _filter_fit(omega, admittance, tau)
    if error > most_error or c1 <= 0 or c2 <= 0:
        raise MeasureError(f"no R1 C1 C2 filter fits the admittance (RMS error {100 * error:.1f} %, "
                           f"C1 {c1:.3g} F, C2 {c2:.3g} F)")
    return tau / c1, c1, c2


# charge pump

PUMP_LINE = re.compile(r"^pump_point\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.M)


def pump_points(log, expected):
    """Output currents that the pump deck echoes, as {(side, vout, code): amps}.

    Every expected key must be there once, with a finite value."""
    found = {}
    for match in PUMP_LINE.finditer(log):
        side, vout, code, value = match.groups()
        try:
            key, amps = (side, round(float(vout), 4), int(code)), float(value)
        except ValueError:
            raise MeasureError(f"unparsed pump line {match[0]!r}") from None
        if key in found:
            raise MeasureError(f"pump point {key} appears twice")
        if not math.isfinite(amps):
            raise MeasureError(f"pump point {key} is {amps}")
        found[key] = amps
    missing = [key for key in expected if (key[0], round(key[1], 4), key[2]) not in found]
    if missing:
        raise MeasureError(f"pump points missing: {missing}")
    return found


def trim_step_pct(below, nominal, above, codes=2):
    """Mean current change per code between two codes around the nominal one, in % of the nominal."""
    if not all(math.isfinite(value) for value in (below, nominal, above)) or nominal <= 0:
        raise MeasureError("trim currents must be finite with a positive nominal")
    step = (above - below) / codes
    if step <= 0:
        raise MeasureError("the up current does not rise with the trim code")
    return 100 * step / nominal


# divider headroom

def _ladder(results):
    if not results:
        raise MeasureError("no divider run")
    ordered = sorted((float(freq), bool(passed)) for freq, passed in results)
    if any(not math.isfinite(freq) or freq <= 0 for freq, _ in ordered):
        raise MeasureError("a divider input frequency is not finite and positive")
    if len({freq for freq, _ in ordered}) != len(ordered):
        raise MeasureError("two divider runs at one frequency")
    failing = [freq for freq, passed in ordered if not passed]
    lowest_failing = failing[0] if failing else math.inf
    passing = [freq for freq, passed in ordered if passed and freq < lowest_failing]
    return (passing[-1] if passing else None), (lowest_failing if failing else None)


def highest_dividing(results):
    """Highest input frequency that divides right with every lower one tried dividing right too.

    results holds (frequency, passed) pairs in any order. A pass above a failure does not count."""
    passing, _ = _ladder(results)
    if passing is None:
        raise MeasureError("the divider divided right at no frequency tried")
    return passing


def headroom_pct(results, top):
    if not top > 0:
        raise MeasureError("the oscillator's highest frequency must be positive")
    return 100 * (highest_dividing(results) / top - 1)


# a rung read back through its frequency within this many percent of a ladder's end counts as that end
LADDER_CLOSE = 1e-6


def next_ladder(results, top, first=(10.0, 14.0, 18.0), step=6.0, resolution=1.5, most=100.0, least=-50.0):
    """Headrooms (%) to try next, three at a time, or none once the answer is resolved.

    The first round is fixed. Without a failure the ladder goes up in steps until `most`, and without
    a pass it goes down until `least`; a rung read back from its frequency within `close` (%) of
    either end counts as that end. Between a pass and the failure above it the bracket is cut in
    four, until it is `resolution` wide."""
    close = LADDER_CLOSE
    if not results:
        return list(first)
    passing, failing = _ladder(results)
    tried = sorted(100 * (freq / top - 1) for freq, _ in results)
    if failing is None:
        high = max(tried)
        if high >= most - close:
            return []
        return [min(high + step * k, most) for k in (1, 2, 3) if high + step * (k - 1) < most - close]
    high = 100 * (failing / top - 1)
    if passing is None:
        if min(tried) <= least + close:
            return []
        return [max(high - step * k, least) for k in (1, 2, 3) if high - step * (k - 1) > least + close]
    low = 100 * (passing / top - 1)
    # rungs placed a resolution apart read a hair wider once carried through frequency
    if high - low <= resolution * (1 + 1e-9):
        return []
    return [low + (high - low) * k / 4 for k in (1, 2, 3)]


def round_order(results, rungs, top):
    """A round's headrooms in the order to run them one at a time, and the result that ends the round.

    A round below a failure runs from the top and ends at its first pass, since every rung under a
    pass would pass as well. Any other round runs from the bottom and ends at its first failure. A
    chain that divides right at every frequency under its limit gives the figure of the whole round."""
    failing = _ladder(results)[1] if results else None
    if failing is not None and all(top * (1 + rung / 100) < failing for rung in rungs):
        return sorted(rungs, reverse=True), True
    return sorted(rungs), False


# window watch

def watch_packets(time, current, clock, level, period, baseline, slice_s=0.25e-9, settled=0.02):
    """The current drawn in a watch run as charge packets, one for each SLICE_S at its middle, less the
    mean current over the BASELINE window (start, stop) before the first rising clock edge; and the
    net charge.

    The packets' times count from one period before the first edge, so that a kick that starts on
    the edge's way up is kept, to the end of the run. The clock's rising edges must fall on whole
    periods from the first. The last reference cycle must carry under SETTLED of the largest
    cycle's charge, so that the disturbance has ended inside the run."""
    time, current, clock = (np.asarray(values, dtype=float) for values in (time, current, clock))
    if not (time.shape == current.shape == clock.shape) or time.ndim != 1 or time.size < 4:
        raise MeasureError("the watch run needs equal columns of time, current and clock")
    if not (np.all(np.isfinite(current)) and np.all(np.isfinite(clock))):
        raise MeasureError("the watch run holds a value that is not finite")
    edges = crossings(time, clock, level, "rise")
    if edges.size < 2:
        raise MeasureError(f"{edges.size} rising clock edges in the watch run, too few")
    slots = (edges - edges[0]) / period
    if np.any(np.abs(slots - np.round(slots)) > 0.01):
        raise MeasureError("the watch run's clock edges do not fall on whole reference periods")
    start, stop = baseline
    if not time[0] <= start < stop <= edges[0]:
        raise MeasureError("the baseline window must lie inside the run and before the first clock edge")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("the baseline window holds too few points")
    steady = np.trapezoid(current[inside], time[inside]) / (time[inside][-1] - time[inside][0])
    charge = np.concatenate(([0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1] - 2 * steady) / 2)))
    origin = edges[0] - period
    if origin < time[0]:
        raise MeasureError("the watch run's first clock edge comes within a period of its start")
    cycles = int((time[-1] - origin) // period)
    if cycles < 3:
        raise MeasureError("the watch run ends within two reference periods of its first clock")
    per_cycle = np.diff(np.interp(origin + period * np.arange(cycles + 1), time, charge))
    if abs(per_cycle[-1]) > settled * np.max(np.abs(per_cycle)):
        raise MeasureError(f"the watch's disturbance has not ended in the run: the last cycle holds "
                           f"{per_cycle[-1] * 1e15:.4f} fC of a largest {np.max(np.abs(per_cycle)) * 1e15:.4f} fC")
    slices = int(round(period / slice_s))
    if slices < 1 or abs(slices * slice_s - period) > 1e-6 * period:
        raise MeasureError(f"a slice of {slice_s:g} s does not divide the period")
    bounds = origin + slice_s * np.arange(cycles * slices + 1)
    packets = np.diff(np.interp(bounds, time, charge))
    return bounds[:-1] + slice_s / 2 - origin, packets, float(np.sum(packets))
