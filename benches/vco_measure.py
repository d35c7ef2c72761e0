"""Oscillator figures from tank waveforms and from the tuning table of the bands."""

import numpy as np

from measure import MeasureError, crossings, frequency


def tank_frequency(time, tankp, tankn, t_from, cycles=4):
    """Frequency from the rising zero crossings of tankp - tankn after t_from, over at least `cycles` periods."""
    tankp, tankn = np.asarray(tankp, float), np.asarray(tankn, float)
    if tankp.shape != tankn.shape:
        raise MeasureError("tank sides of unequal length")
    return frequency(time, tankp - tankn, 0.0, t_from, edges=cycles + 1)


def swing(time, node, t_from):
    """Half the peak-to-peak voltage of one tank side after t_from."""
    time, node = np.asarray(time, float), np.asarray(node, float)
    if time.shape != node.shape or time.ndim != 1:
        raise MeasureError("swing needs two equal one-dimensional arrays")
    window = node[time >= t_from]
    if len(window) < 2 or not np.all(np.isfinite(window)):
        raise MeasureError(f"no usable samples after {t_from}")
    return float(window.max() - window.min()) / 2


def amplitude_change(time, tankp, tankn, t_from):
    """Relative change of the differential peak amplitude from the first to the second half of the window."""
    time = np.asarray(time, float)
    diff = np.asarray(tankp, float) - np.asarray(tankn, float)
    if time.shape != diff.shape or time.ndim != 1:
        raise MeasureError("amplitude_change needs equal one-dimensional arrays")
    if t_from >= time[-1]:
        raise MeasureError(f"window from {t_from} starts after the run ends")
    middle = (t_from + time[-1]) / 2
    first = diff[(time >= t_from) & (time < middle)]
    second = diff[time >= middle]
    if len(first) < 2 or len(second) < 2:
        raise MeasureError("too few samples in the window")
    early, late = np.abs(first).max(), np.abs(second).max()
    if early <= 0:
        raise MeasureError("no oscillation in the window")
    return float(late / early - 1)


def startup_time(time, tankp, tankn, share=0.9, settled_from=None):
    """First time the differential amplitude reaches `share` of its final value.

    The final value is the peak of |tankp - tankn| after settled_from (default: the last fifth of the run)."""
    time = np.asarray(time, float)
    diff = np.abs(np.asarray(tankp, float) - np.asarray(tankn, float))
    if time.shape != diff.shape or time.ndim != 1 or len(time) < 10:
        raise MeasureError("startup_time needs equal one-dimensional arrays")
    if settled_from is None:
        settled_from = time[-1] - (time[-1] - time[0]) / 5
    final = diff[time >= settled_from]
    if len(final) == 0 or final.max() <= 0:
        raise MeasureError("no oscillation at the end of the run")
    reached = np.nonzero(diff >= share * final.max())[0]
    return float(time[reached[0]])


def cycle_mean(time, value, tankp, tankn, t_from):
    """Time average of the value over the whole oscillation periods after t_from."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.shape != value.shape:
        raise MeasureError("value and time of unequal length")
    rises = crossings(time, np.asarray(tankp, float) - np.asarray(tankn, float), 0.0, "rise")
    rises = rises[rises >= t_from]
    if len(rises) < 2:
        raise MeasureError(f"fewer than two periods after {t_from}")
    grid = np.linspace(rises[0], rises[-1], 50 * (len(rises) - 1) + 1)
    return float(np.trapezoid(np.interp(grid, time, value), grid) / (rises[-1] - rises[0]))


def ripple(time, value, tankp, tankn, t_from):
    """Peak-to-peak of the value over the whole oscillation periods after t_from."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.shape != value.shape:
        raise MeasureError("value and time of unequal length")
    rises = crossings(time, np.asarray(tankp, float) - np.asarray(tankn, float), 0.0, "rise")
    rises = rises[rises >= t_from]
    if len(rises) < 2:
        raise MeasureError(f"fewer than two periods after {t_from}")
    inside = (time >= rises[0]) & (time <= rises[-1])
    window = np.concatenate((np.interp(rises[[0, -1]], time, value), value[inside]))
    if not np.all(np.isfinite(window)):
        raise MeasureError("unusable samples in the window")
    return float(window.max() - window.min())


def tuning_curves(rows):
    """Group (band, vctrl, frequency) rows into {band: (vctrl array, frequency array)}, sorted by vctrl.

    Every band must have the same control points, at least three, with finite positive frequencies."""
    curves = {}
    for band, vctrl, freq in rows:
        if not (np.isfinite(vctrl) and np.isfinite(freq) and freq > 0):
            raise MeasureError(f"band {band}: unusable point ({vctrl}, {freq})")
        curves.setdefault(int(band), []).append((float(vctrl), float(freq)))
    if len(curves) < 2:
        raise MeasureError("fewer than two bands")
    if sorted(curves) != list(range(len(curves))):
        raise MeasureError(f"bands are not 0 to {len(curves) - 1}: {sorted(curves)}")
    points = None
    result = {}
    for band, pairs in sorted(curves.items()):
        pairs.sort()
        vctrl = np.array([pair[0] for pair in pairs])
        if len(vctrl) < 3 or np.any(np.diff(vctrl) <= 0):
            raise MeasureError(f"band {band}: fewer than three distinct control points")
        if points is not None and (len(vctrl) != len(points) or not np.allclose(vctrl, points)):
            raise MeasureError(f"band {band} has other control points than band 0")
        points = vctrl
        result[band] = (vctrl, np.array([pair[1] for pair in pairs]))
    return result


def band_limits(curves):
    """Lowest and highest frequency of each band over its control points, in band order."""
    return [(float(curves[band][1].min()), float(curves[band][1].max())) for band in sorted(curves)]


def frequency_at(curves, band, vctrl):
    """Band frequency at one control voltage, linear between the control points."""
    points, freqs = curves[band]
    if not points[0] <= vctrl <= points[-1]:
        raise MeasureError(f"{vctrl} V lies outside the control points of band {band}")
    return float(np.interp(vctrl, points, freqs))


def band_steps(curves, vmid):
    """Frequency difference at vmid from each band to the next code, signed (code k minus code k+1).

    Every step must have the same sign, since the band search relies on a monotonic bank."""
    middle = [frequency_at(curves, band, vmid) for band in sorted(curves)]
    steps = [upper - lower for upper, lower in zip(middle[:-1], middle[1:])]
    if any(step == 0 for step in steps) or len({step > 0 for step in steps}) != 1:
        raise MeasureError(f"band order is not monotonic at {vmid} V: steps {steps}")
    return steps


def overlaps(curves, vmid):
    """Overlap of each pair of adjacent bands as a percentage of their step at vmid.

    The overlap is the highest frequency of the lower band less the lowest frequency of the higher band."""
    limits = band_limits(curves)
    result = []
    for band, step in enumerate(band_steps(curves, vmid)):
        lower, upper = (band + 1, band) if step > 0 else (band, band + 1)
        overlap = limits[lower][1] - limits[upper][0]
        result.append(100 * overlap / abs(step))
    return result


def coverage(curves):
    """Lowest and highest frequency of the contiguous band set.

    Runs of code-adjacent bands whose ranges overlap are joined, and the run that spans the widest
    frequency range is kept."""
    limits = band_limits(curves)
    runs = [[limits[0]]]
    for previous, this in zip(limits[:-1], limits[1:]):
        if max(previous[0], this[0]) <= min(previous[1], this[1]):
            runs[-1].append(this)
        else:
            runs.append([this])
    spans = [(min(low for low, _ in run), max(high for _, high in run)) for run in runs]
    return max(spans, key=lambda span: span[1] - span[0])


def gain(curves, band, vmid, half):
    """Oscillator gain in Hz/V at vmid, from the band frequencies at vmid - half and vmid + half."""
    return (frequency_at(curves, band, vmid + half) - frequency_at(curves, band, vmid - half)) / (2 * half)


def drift_ppm_per_k(frequency, temperature, other_frequency, other_temperature):
    """Frequency drift of one frozen band and control, in ppm/K of the first run's frequency, between two
    temperatures."""
    values = (frequency, temperature, other_frequency, other_temperature)
    if not all(np.isfinite(float(value)) for value in values):
        raise MeasureError(f"drift from unusable values {values}")
    if not (frequency > 0 and other_frequency > 0):
        raise MeasureError(f"drift from frequencies {frequency} and {other_frequency}")
    if other_temperature == temperature:
        raise MeasureError(f"both runs at {temperature} C, so no drift")
    return 1e6 * (other_frequency / frequency - 1) / (other_temperature - temperature)


def worst_drift(drifts):
    """The drift of largest size, with its sign, from a mapping of label to drift."""
    if not drifts:
        raise MeasureError("no drift to compare")
    label = max(drifts, key=lambda key: abs(drifts[key]))
    return label, drifts[label]
