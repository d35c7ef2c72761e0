"""Lock, count, correction sign and power of a closed-loop run, from its edge times and waveforms."""

import numpy as np

from measure import MeasureError, crossings, read_table


def read_run(path, columns):
    """The run's data file as a dict of arrays; every named column must be there.

    XSPICE events leave a few time points written twice. The last row of each is kept, since it holds
    the values after the event."""
    table = read_table(path)
    missing = [name for name in columns if name not in table]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)} (has {', '.join(table)})")
    time = table[next(iter(table))]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    keep = np.append(np.diff(time) > 0, True)
    return {name: values[keep] for name, values in table.items()}


def rising_edges(time, value, level):
    return crossings(time, value, level, "rise")


def reference_period(ref_edges):
    if len(ref_edges) < 3:
        raise MeasureError(f"{len(ref_edges)} reference edges, too few for a period")
    periods = np.diff(ref_edges)
    period = float(np.median(periods))
    if np.any(np.abs(periods - period) > 0.01 * period):
        raise MeasureError("the reference period is not steady")
    return period


def phase_errors(ref_edges, fb_edges, period):
    """For each reference edge, the nearest fb edge less that reference edge (positive: fb lags).

    Reference edges with no fb edge within half a period raise, since the loop then slipped."""
    ref_edges, fb_edges = np.asarray(ref_edges, float), np.asarray(fb_edges, float)
    if len(fb_edges) == 0:
        raise MeasureError("no fb edge")
    nearest = np.clip(np.searchsorted(fb_edges, ref_edges), 1, len(fb_edges) - 1)
    before, after = fb_edges[nearest - 1], fb_edges[nearest]
    chosen = np.where(np.abs(before - ref_edges) <= np.abs(after - ref_edges), before, after)
    errors = chosen - ref_edges
    if np.any(np.abs(errors) > period / 2):
        first = ref_edges[np.argmax(np.abs(errors) > period / 2)]
        raise MeasureError(f"no fb edge within half a period of the reference edge at {first:.4g} s")
    return errors


def window_errors_ppm(fb_edges, period, cycles=16, windows=4):
    """Mean frequency error of each of the last windows of whole fb cycles, in ppm, oldest first.

    Each window spans `cycles` fb periods; the target fb period is the reference period."""
    fb_edges = np.asarray(fb_edges, float)
    needed = cycles * windows + 1
    if len(fb_edges) < needed:
        raise MeasureError(f"{len(fb_edges)} fb edges, {needed} needed for {windows} windows of {cycles}")
    last = fb_edges[-needed:]
    spans = last[cycles::cycles] - last[:-cycles:cycles]
    return (cycles * period / spans - 1.0) * 1e6


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, float)
    if values.size == 0:
        raise MeasureError("no value to take the worst of")
    return float(values[np.argmax(np.abs(values))])


def count_error(ref_edges, fb_edges, cycles=10):
    """fb edges over the last `cycles` reference cycles, less `cycles`.

    The window runs from half a period after one reference edge to half a period after the one `cycles`
    later, so fb edges that sit near a reference edge (the modulator moves them by up to a few VCO
    periods) are never cut by its ends."""
    ref_edges, fb_edges = np.asarray(ref_edges, float), np.asarray(fb_edges, float)
    if len(ref_edges) < cycles + 2:
        raise MeasureError(f"{len(ref_edges)} reference edges, {cycles + 2} needed")
    period = reference_period(ref_edges)
    start, stop = ref_edges[-cycles - 2] + period / 2, ref_edges[-2] + period / 2
    if len(fb_edges) == 0 or fb_edges[-1] < ref_edges[-2]:
        raise MeasureError("the fb edges stop before the count window ends")
    return int(np.count_nonzero((fb_edges > start) & (fb_edges <= stop))) - cycles


def filter_charge(time, vctrl, vc1, c1, c2, t_from, t_to):
    """Charge that the pump put into the filter between two times: C1 dV(C1) + C2 dV(vctrl)."""
    if not time[0] <= t_from < t_to <= time[-1]:
        raise MeasureError(f"charge window {t_from:.4g} to {t_to:.4g} s is outside the run")
    at = np.array([t_from, t_to])
    return float(c1 * np.diff(np.interp(at, time, vc1))[0] + c2 * np.diff(np.interp(at, time, vctrl))[0])


def correction_sign(errors, charge, least_error=20e-12):
    """1 where the net charge opposes the mean phase error (fb lagging takes charge up), else -1."""
    mean_error = float(np.mean(errors))
    if abs(mean_error) < least_error:
        raise MeasureError(f"mean phase error {mean_error:.3g} s is too small to judge a sign")
    if charge == 0:
        raise MeasureError("no net charge")
    return 1 if mean_error * charge > 0 else -1


def search_band(frequency_at, target, bits=4):
    """The band code whose frequency lies nearest the target, by binary search and one neighbour.

    The frequency must fall as the code rises (a set bit adds bank capacitance)."""
    band = 0
    for bit in reversed([1 << index for index in range(bits)]):
        if frequency_at(band | bit) >= target:
            band |= bit
    if band < (1 << bits) - 1 and abs(frequency_at(band + 1) - target) < abs(frequency_at(band) - target):
        band += 1
    return band


def control_for(controls, freqs, target, vmid, reach=0.3):
    """The control nearest vmid at which a second-order fit through the points meets the target."""
    controls, freqs = np.asarray(controls, float), np.asarray(freqs, float)
    if len(controls) < 3 or not np.all(np.diff(controls) > 0):
        raise MeasureError("three or more rising control values are needed")
    if not np.all(np.diff(freqs) > 0):
        raise MeasureError(f"the frequency does not rise with the control: {freqs}")
    fit = np.polyfit(controls - vmid, freqs - target, 2)
    roots = [root.real + vmid for root in np.roots(fit) if abs(root.imag) < 1e-9 and abs(root.real) < reach]
    if not roots:
        raise MeasureError(f"the fit does not reach {target:.6g} Hz within vmid +-{reach} V")
    return float(min(roots, key=lambda root: abs(root - vmid)))


def mean_power(time, supply_current, vdd, t_from, t_to):
    """Mean power drawn over a window, from the current that leaves the supply's + terminal.

    ngspice gives a source's current flowing into its + terminal, so the supply current is negated
    by the caller or here: pass i(vsource) as it is."""
    time, current = np.asarray(time, float), np.asarray(supply_current, float)
    inside = (time > t_from) & (time < t_to)
    if not time[0] <= t_from < t_to <= time[-1] or np.count_nonzero(inside) < 2:
        raise MeasureError(f"power window {t_from:.4g} to {t_to:.4g} s is outside the run or empty")
    grid = np.concatenate([[t_from], time[inside], [t_to]])
    drawn = -np.interp(grid, time, current)
    return float(vdd * np.trapezoid(drawn, grid) / (t_to - t_from))


def falling_edges(time, value, level):
    return crossings(time, value, level, "fall")


def whole_periods(rises, t_from, t_to):
    """First and last rising crossing within a window, so that the span holds whole periods."""
    rises = np.asarray(rises, float)
    inside = rises[(rises >= t_from) & (rises <= t_to)]
    if len(inside) < 2:
        raise MeasureError(f"{len(inside)} rising crossings from {t_from:.4g} to {t_to:.4g} s, no whole period")
    return float(inside[0]), float(inside[-1])


def window_frequency(time, value, t_from, t_to, least=10):
    """Mean frequency of the whole periods of a signal around zero within a window."""
    rises = rising_edges(time, value, 0.0)
    inside = rises[(rises >= t_from) & (rises <= t_to)]
    if len(inside) < least:
        raise MeasureError(f"{len(inside)} rising crossings from {t_from:.4g} to {t_to:.4g} s, {least} needed")
    return (len(inside) - 1) / (inside[-1] - inside[0])


def calibrated_control(curve, preset, frequency, target):
    """Control at which the whole core reaches the target, from its frequency read at the preset.

    The whole core runs off the tuning curve by the integration lag of its own time steps and by what
    its start does to vctrl and C1, and both move its frequency near the preset as a shift of the
    control would. The read is carried to the target along the curve's gain at the preset."""
    gain = curve.gain(preset)
    if not gain > 0:
        raise MeasureError(f"the tuning curve's gain at {preset:.4f} V is {gain:.4g} Hz/V")
    if not abs(frequency / target - 1) < 0.02:
        raise MeasureError(f"the whole core ran at {frequency:.6g} Hz, over 2 % from {target:.6g} Hz")
    return preset - (frequency - target) / gain


def period_mean(time, value, start, stop):
    """Time average of a waveform from start to stop, which should span whole ripple periods."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    inside = (time > start) & (time < stop)
    if not time[0] <= start < stop <= time[-1] or np.count_nonzero(inside) < 2:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s is outside the run or empty")
    grid = np.concatenate([[start], time[inside], [stop]])
    return float(np.trapezoid(np.interp(grid, time, value), grid) / (stop - start))


def period_charge(time, current, start, stop, baseline=0.0):
    """Integral of a current less a steady baseline from start to stop."""
    return (period_mean(time, current, start, stop) - baseline) * (stop - start)


def swing(time, value, start, stop):
    """Half the peak-to-peak excursion of a waveform within a window."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    inside = value[(time >= start) & (time <= stop)]
    if len(inside) < 2:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s holds no point")
    return float(inside.max() - inside.min()) / 2


def chain_delay(stages, t_from, t_to, spread=20e-12):
    """Delay from the first stage's edge to the last stage's, traced back one stage at a time.

    stages lists the edge times of each stage in signal order. Each edge of a stage is caused by the
    latest edge of the stage before it, so every stage's delay must be shorter than the spacing of its
    input's edges. Returns the median over the last stage's edges within the window; a spread of more
    than `spread` between them raises."""
    if len(stages) < 2:
        raise MeasureError("a chain needs two stages")
    stages = [np.asarray(edges, float) for edges in stages]
    ends = stages[-1][(stages[-1] >= t_from) & (stages[-1] <= t_to)]
    if len(ends) == 0:
        raise MeasureError(f"no edge of the last stage from {t_from:.4g} to {t_to:.4g} s")
    delays = []
    for end in ends:
        edge = end
        for edges in reversed(stages[:-1]):
            before = edges[edges < edge]
            if len(before) == 0:
                raise MeasureError(f"no earlier edge in a stage before {edge:.4g} s")
            edge = before[-1]
        delays.append(end - edge)
    delays = np.array(delays)
    if delays.max() - delays.min() > spread:
        raise MeasureError(f"chain delays spread from {delays.min():.4g} to {delays.max():.4g} s")
    return float(np.median(delays))


def period_cycles(fb_edges, vco_hz):
    """Length of each fb period in oscillator cycles, which must lie within 0.25 of a whole number."""
    cycles = np.diff(np.asarray(fb_edges, float)) * vco_hz
    if len(cycles) == 0:
        raise MeasureError("no whole fb period")
    whole = np.round(cycles)
    if np.any(np.abs(cycles - whole) > 0.25):
        raise MeasureError(f"fb periods of {cycles} oscillator cycles are not whole")
    return whole.astype(int)


def restart_edges(fb_edges, restart):
    """The first two fb rising edges after a restart: the edge a run pauses behind, and the anchor."""
    fb_edges = np.asarray(fb_edges, float)
    after = fb_edges[fb_edges > restart]
    if len(after) < 2:
        raise MeasureError(f"{len(after)} fb edges after the restart at {restart:.4g} s, so no anchor")
    return float(after[0]), float(after[1])


def placement_error(ref_edges, anchor, lead, period):
    """How late the anchor fb edge lands against the reference edge placed lead ahead of it."""
    ref_edges = np.asarray(ref_edges, float)
    if len(ref_edges) == 0:
        raise MeasureError("no reference edge")
    placed = ref_edges[np.argmin(np.abs(ref_edges - (anchor - lead)))]
    error = anchor - lead - placed
    if abs(error) > period / 4:
        raise MeasureError(f"no reference edge within a quarter period of {anchor - lead:.4g} s")
    return float(error)


def count_in_window(fb_edges, t_from, t_to, cycles):
    """fb edges from t_from to t_to, less the count expected."""
    fb_edges = np.asarray(fb_edges, float)
    if len(fb_edges) == 0 or fb_edges[-1] < t_to - 0.6 * (t_to - t_from) / cycles:
        raise MeasureError("the fb edges stop before the count window ends")
    return int(np.count_nonzero((fb_edges > t_from) & (fb_edges <= t_to))) - cycles


def ends_mean(time, value, rises, at, span):
    """Mean of a waveform over the whole ripple periods within span around a time."""
    start, stop = whole_periods(rises, at - span / 2, at + span / 2)
    return period_mean(time, value, start, stop)


def pump_charge(time, vctrl, vc1, rises, t_from, t_to, c1, c2, leakage=0.0, span=2e-9):
    """Charge the pump put into the filter and the oscillator's control input between two times.

    vctrl and the C1 plate are averaged over the whole tank periods (given by their rising crossings)
    within span around each time, which takes out the tank's 2f ripple. The charge that left through the
    control input's leakage over the window is added back."""
    if not time[0] <= t_from - span / 2 and t_to + span / 2 <= time[-1]:
        raise MeasureError(f"charge window {t_from:.4g} to {t_to:.4g} s is outside the run")
    change_c1 = ends_mean(time, vc1, rises, t_to, span) - ends_mean(time, vc1, rises, t_from, span)
    change_vctrl = ends_mean(time, vctrl, rises, t_to, span) - ends_mean(time, vctrl, rises, t_from, span)
    return float(c1 * change_c1 + c2 * change_vctrl + leakage * (t_to - t_from))


def settle_time(fb_edges, period, limit_ppm=50.0, cycles=16):
    """End of the last sliding window of whole fb cycles whose mean frequency error exceeds the limit."""
    fb_edges = np.asarray(fb_edges, float)
    if len(fb_edges) <= cycles:
        raise MeasureError(f"{len(fb_edges)} fb edges, too few for a window of {cycles}")
    spans = fb_edges[cycles:] - fb_edges[:-cycles]
    errors = (cycles * period / spans - 1.0) * 1e6
    late = np.nonzero(np.abs(errors) > limit_ppm)[0]
    if len(late) and late[-1] == len(errors) - 1:
        raise MeasureError("the loop has not settled by the end of the run")
    return float(fb_edges[late[-1] + cycles]) if len(late) else float(fb_edges[cycles])


def modulator_states(word, clocks, bits=24):
    """States (first sum, second sum, last second carry) of the MASH 1-1 without dither after each clock."""
    integer = int(np.floor(word))
    fraction = round((word - integer) * 2 ** bits)
    top = 2 ** bits
    sum1 = sum2 = last = 0
    states = [(0, 0, 0)]
    for _ in range(clocks):
        next1 = sum1 + fraction
        next2 = sum2 + sum1 + fraction
        carry1 = next1 >> bits
        carry2 = (next2 >> bits) - carry1
        sum1, sum2, last = next1 % top, next2 % top, carry2
        states.append((sum1, sum2, last))
    return states


def pattern_position(clocks, word, longest=16):
    """The fewest clocks (one or more) after a reset that leave the modulator as `clocks` clocks do."""
    if clocks < 1:
        raise MeasureError("the modulator needs a clock after its reset")
    states = modulator_states(word, clocks + longest)
    for count in range(1, clocks + 1):
        if states[count] == states[clocks]:
            return count
    raise MeasureError("no state match")


class TuningCurve:
    """Fit of oscillator frequency against the measured mean control voltage: a cubic, or with degree 1
    the straight line through two points.

    The staggered varactor slices put ripples of some 50 to 80 ppm on the curve, more than a cubic
    follows. Two anchor points, given as indices into the controls, tilt the fit by a straight line so
    that it passes through both of them exactly."""

    def __init__(self, controls, freqs, anchors=None, degree=3):
        controls, freqs = np.asarray(controls, float), np.asarray(freqs, float)
        if degree not in (1, 3):
            raise MeasureError(f"a tuning curve is a cubic or a line, not of degree {degree}")
        # a cubic is fitted through five or more points; a line is the one through its two
        least = 5 if degree == 3 else 2
        if controls.ndim != 1 or controls.shape != freqs.shape:
            raise MeasureError("the controls and frequencies must be equal one-dimensional arrays")
        if len(controls) < least or not np.all(np.diff(controls) > 0):
            raise MeasureError(f"{least} or more rising control values are needed")
        if not np.all(np.diff(freqs) > 0):
            raise MeasureError(f"the frequency does not rise with the control: {freqs}")
        self.controls, self.freqs = controls, freqs
        self.centre = float(np.mean(controls))
        self.fit = np.polyfit(controls - self.centre, freqs, degree)
        if anchors is not None:
            first, second = (int(index) for index in anchors)
            if first == second:
                raise MeasureError("the two anchors must be different points")
            misses = freqs - self.frequency(controls)
            slope = (misses[second] - misses[first]) / (controls[second] - controls[first])
            self.fit[-2] += slope
            self.fit[-1] += misses[first] - slope * (controls[first] - self.centre)

    def frequency(self, control):
        return np.polyval(self.fit, np.asarray(control, float) - self.centre)

    def gain(self, control):
        return float(np.polyval(np.polyder(self.fit), control - self.centre))

    def expression(self, control):
        """The fit as an ngspice expression of the named control, in Horner form.

        ngspice's pow() takes the magnitude of a negative base, so the powers are written out."""
        offset = f"({control}-{self.centre:.9f})"
        text = f"({self.fit[0]:.12e})"
        for coefficient in self.fit[1:]:
            text = f"({text}*{offset}+({coefficient:.12e}))"
        return text

    def residual_ppm(self):
        return float(np.max(np.abs(self.frequency(self.controls) / self.freqs - 1)) * 1e6)

    def control_for(self, target, near, within=True):
        """The control nearest `near` at which the fit meets the target, within the measured span, or
        with within unset anywhere on the fit (a line's crossing beyond its two points)."""
        shifted = self.fit.copy()
        shifted[-1] -= target
        roots = [root.real + self.centre for root in np.roots(shifted) if abs(root.imag) < 1e-9]
        if within:
            roots = [root for root in roots if self.controls[0] <= root <= self.controls[-1]]
        if not roots:
            raise MeasureError(f"the tuning curve does not reach {target:.6g} Hz within "
                               f"{self.controls[0]:.3f} to {self.controls[-1]:.3f} V")
        return float(min(roots, key=lambda root: abs(root - near)))


def settled_value(values, least_ratio=0.05, most_ratio=0.95):
    """Final value of a quantity read over three equal, successive windows, as a decaying exponential.

    The change from the second window to the third is taken as a share of the change before it, and the
    remaining changes as a geometric series. A quantity that does not decay steadily (a share outside
    least_ratio to most_ratio) is taken as its last reading, which a drift check must then cover."""
    first, second, third = (float(value) for value in values)
    before, after = second - first, third - second
    if before == 0 or not least_ratio <= after / before <= most_ratio:
        return third
    ratio = after / before
    return third + after * ratio / (1 - ratio)
