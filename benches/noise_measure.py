"""Conversions of the random jitter estimate: spectra, edge jitter, and the oscillator's impulse sensitivity."""

import math

import numpy as np

from measure import MeasureError, crossings

BOLTZMANN = 1.380649e-23


def _arrays(*values):
    arrays = [np.asarray(value, float) for value in values]
    shape = arrays[0].shape
    if any(array.shape != shape for array in arrays) or arrays[0].ndim != 1 or len(arrays[0]) < 2:
        raise MeasureError("the arrays must be one-dimensional, of equal length, and hold two values or more")
    if not all(np.all(np.isfinite(array)) for array in arrays):
        raise MeasureError("a value is not finite")
    return arrays


def integrate(f, psd, f_low=None, f_high=None):
    """Integral of a one-sided PSD over f_low to f_high, from a log-log interpolation of its points."""
    f, psd = _arrays(f, psd)
    if np.any(np.diff(f) <= 0) or f[0] <= 0 or np.any(psd < 0):
        raise MeasureError("the frequencies must rise from above zero, and the PSD must not be negative")
    f_low = f[0] if f_low is None else f_low
    f_high = f[-1] if f_high is None else f_high
    if f_low < f[0] * (1 - 1e-9) or f_high > f[-1] * (1 + 1e-9) or f_high <= f_low:
        raise MeasureError(f"{f_low:g} to {f_high:g} Hz is not inside the spectrum's {f[0]:g} to {f[-1]:g} Hz")
    grid = np.geomspace(f_low, min(f_high, f[-1]), 4000)
    return float(np.trapezoid(interpolate(f, psd, grid), grid))


def interpolate(f, psd, at):
    """A PSD at other frequencies, linear in log-log (a zero stays a zero)."""
    f, psd = _arrays(f, psd)
    floor = np.where(psd > 0, psd, np.nan)
    values = np.exp(np.interp(np.log(at), np.log(f), np.log(np.nan_to_num(floor, nan=1e-300))))
    return np.where(values < 1e-290, 0.0, values)


def fit_white_flicker(f, psd):
    """Least-squares fit of psd = white + flicker / f, each weighted by its own size. Returns (white, flicker)."""
    f, psd = _arrays(f, psd)
    if np.any(psd <= 0) or np.any(f <= 0):
        raise MeasureError("a white and 1/f fit needs positive frequencies and values")
    basis = np.column_stack((np.ones_like(f), 1 / f)) / psd[:, None]
    (white, flicker), *_ = np.linalg.lstsq(basis, np.ones_like(f), rcond=None)
    if white < 0 or flicker < 0:
        # one term alone, the one that fits better
        candidates = [(float(np.median(psd)), 0.0), (0.0, float(np.median(psd * f)))]
        errors = [np.sum(np.log((white + flicker / f) / psd) ** 2) for white, flicker in candidates]
        white, flicker = candidates[int(np.argmin(errors))]
    return float(white), float(flicker)


def time_weighted(spectra, shares):
    """The mean PSD of a source that spends each share of the cycle in one state."""
    shares = np.asarray(shares, float)
    if len(spectra) != len(shares) or len(shares) == 0 or np.any(shares < 0) or abs(shares.sum() - 1) > 1e-9:
        raise MeasureError("one share for each spectrum, none negative, adding up to 1")
    return sum(share * np.asarray(spectrum, float) for spectrum, share in zip(spectra, shares))


def switching_point(vin, vout, level):
    """The input at which the output of a stage crosses the level (the first crossing)."""
    vin, vout = _arrays(vin, vout)
    above = vout > level
    change = np.nonzero(above[1:] != above[:-1])[0]
    if len(change) == 0:
        raise MeasureError(f"the output never crosses {level:g} V")
    index = change[0]
    return float(vin[index] + (level - vout[index]) * (vin[index + 1] - vin[index]) / (vout[index + 1] - vout[index]))


def edge_slopes(time, value, level, t_from=0.0):
    """Slopes (V/s) at the rising and the falling crossings of the level after t_from, each the mean of its edges."""
    time, value = _arrays(time, value)
    slopes = {}
    derivative = np.gradient(value, time)
    for edge in ("rise", "fall"):
        times = crossings(time, value, level, edge)
        times = times[times >= t_from]
        if len(times) == 0:
            raise MeasureError(f"no {edge} through {level:g} V after {t_from:g} s")
        slopes[edge] = float(np.mean(np.abs(np.interp(times, time, derivative))))
    return slopes["rise"], slopes["fall"]


def edge_jitter(noise_rms, slope_rise, slope_fall):
    """Rms time jitter of an edge from a stage's rms output noise, over its rising and falling slopes."""
    if noise_rms < 0 or slope_rise <= 0 or slope_fall <= 0:
        raise MeasureError("the noise must not be negative and the slopes must be positive")
    return noise_rms * math.sqrt((slope_rise ** -2 + slope_fall ** -2) / 2)


def edge_time_psd(jitter_rms, fref):
    """One-sided PSD (s^2/Hz) of an edge time noise sampled once a reference cycle, white up to fref / 2."""
    if jitter_rms < 0 or fref <= 0:
        raise MeasureError("the jitter must not be negative and fref must be positive")
    return 2 * jitter_rms ** 2 / fref


def rss(values):
    values = np.asarray(list(values), float)
    return float(np.sqrt(np.sum(values ** 2)))


def kick_phases(time, tank, kick_times):
    """Phase (rad, 0 to 2 pi) of an unkicked tank at each kick time, from its rising zero crossings."""
    rises = crossings(time, tank, 0.0, "rise")
    kick_times = np.asarray(kick_times, float)
    index = np.searchsorted(rises, kick_times) - 1
    if np.any(index < 0) or np.any(index + 1 >= len(rises)):
        raise MeasureError("a kick lies outside the reference run's crossings")
    return 2 * np.pi * (kick_times - rises[index]) / (rises[index + 1] - rises[index])


def kick_phase_shifts(time_reference, tank_reference, time_kicked, tank_kicked, kick_times, settle):
    """Permanent phase shift (rad, a lead is positive) of each kick, read from the rising zero crossings.

    The kicked run's crossings are compared with the unkicked run's in the window from SETTLE after a kick
    to the next kick (or the end of the shorter run), and each shift is the change across its kick."""
    end = min(time_reference[-1], time_kicked[-1])
    reference = crossings(time_reference, tank_reference, 0.0, "rise")
    kicked = crossings(time_kicked, tank_kicked, 0.0, "rise")
    reference, kicked = reference[reference < end], kicked[kicked < end]
    count = min(len(reference), len(kicked))
    if count < 4 or abs(len(reference) - len(kicked)) > 1:
        raise MeasureError(f"{len(reference)} and {len(kicked)} rising crossings cannot be paired")
    reference, kicked = reference[:count], kicked[:count]
    period = float(np.median(np.diff(reference)))
    if np.max(np.abs(kicked - reference)) > period / 4:
        raise MeasureError("a kick moved the phase by more than a quarter period, so the crossings cannot be paired")
    kick_times = np.asarray(kick_times, float)
    bounds = np.concatenate(([kick_times[0] - 4 * period], kick_times, [reference[-1] + period / 2]))
    phases = []
    for start, stop in zip(bounds[:-1], bounds[1:]):
        window_start = start + settle if len(phases) else start - 3 * period
        inside = (reference > window_start) & (reference < stop - period / 2)
        if np.count_nonzero(inside) < 2:
            raise MeasureError(f"fewer than two crossings between the kicks at {start:.4g} and {stop:.4g} s")
        phases.append(-2 * np.pi * float(np.mean(kicked[inside] - reference[inside])) / period)
    return np.diff(phases), period


def fourier_fit(theta, values, harmonics=4):
    """Coefficients (c0, a1, b1, a2, b2, ...) of a least-squares Fourier series of values against theta."""
    theta, values = _arrays(theta, values)
    columns = [np.ones_like(theta)]
    for order in range(1, harmonics + 1):
        columns += [np.cos(order * theta), np.sin(order * theta)]
    basis = np.column_stack(columns)
    if len(theta) < basis.shape[1] + 2:
        raise MeasureError(f"{len(theta)} kicks are too few for {harmonics} harmonics")
    coefficients, *_ = np.linalg.lstsq(basis, values, rcond=None)
    return coefficients


def fourier_value(coefficients, theta):
    theta = np.asarray(theta, float)
    value = np.full_like(theta, coefficients[0])
    for order in range(1, (len(coefficients) - 1) // 2 + 1):
        value += coefficients[2 * order - 1] * np.cos(order * theta) + coefficients[2 * order] * np.sin(order * theta)
    return value


def fourier_rms(coefficients):
    return float(math.sqrt(coefficients[0] ** 2 + np.sum(np.asarray(coefficients[1:]) ** 2) / 2))


def effective_noise(coefficients, theta_points, psd_points, stationary_psd):
    """Mean over a cycle of h(theta)^2 times the noise current PSD at theta (A^2/Hz times (rad/C)^2).

    h is the phase sensitivity (rad/C) given by its Fourier coefficients, the device PSD is known at
    theta_points and interpolated around the cycle, and a stationary PSD (the coil's loss) is added."""
    theta_points, psd_points = _arrays(theta_points, psd_points)
    order = np.argsort(theta_points)
    theta_points, psd_points = theta_points[order], psd_points[order]
    grid = np.linspace(0, 2 * np.pi, 720, endpoint=False)
    device = np.interp(grid, theta_points, psd_points, period=2 * np.pi)
    return float(np.mean(fourier_value(coefficients, grid) ** 2 * (device + stationary_psd)))


def oscillator_phase_psd(f, effective):
    """One-sided free-running phase PSD (rad^2/Hz) in the 1/f^2 region, from the mean of h^2 S."""
    f = np.asarray(f, float)
    return effective / (2 * np.pi * f) ** 2


def coil_noise(inductance, quality, frequency, temperature_c):
    """One-sided noise current PSD (A^2/Hz) across a coil whose loss is its parallel resistance Q w L."""
    if inductance <= 0 or quality <= 0 or frequency <= 0:
        raise MeasureError("the coil needs a positive inductance, Q and frequency")
    return 4 * BOLTZMANN * (temperature_c + 273.15) / (quality * 2 * np.pi * frequency * inductance)


def phase_noise_dbc(phase_psd):
    """L(f) in dBc/Hz of a one-sided phase PSD."""
    return 10 * np.log10(np.maximum(np.asarray(phase_psd, float) / 2, 1e-300))


def mash11_ratios(word, bits=24, limit=1 << 16):
    """Divide ratios of a MASH 1-1 without dither from reset, with the length of the pattern they settle into."""
    integer = math.floor(word)
    fraction = round((word - integer) * 2 ** bits)
    if fraction <= 0 or fraction >= 2 ** bits:
        raise MeasureError(f"{word} has no fractional part on {bits} bits")
    first = second = carry_last = 0
    ratios, seen = [], {}
    while (first, second, carry_last) not in seen:
        if len(ratios) > limit:
            raise MeasureError(f"the pattern of {word} is longer than {limit} cycles")
        seen[(first, second, carry_last)] = len(ratios)
        first += fraction
        carry_first, first = divmod(first, 2 ** bits)
        second += first
        carry_second, second = divmod(second, 2 ** bits)
        ratios.append(integer + carry_first + carry_second - carry_last)
        carry_last = carry_second
    period = len(ratios) - seen[(first, second, carry_last)]
    return np.array(ratios + ratios[-period:]), period


def pattern_tones(ratios, word, period):
    """Tones of the divider edge's time error, in oscillator periods, from the last whole pattern of ratios.

    Returns the tone frequencies as fractions of fref and their one-sided powers (periods^2)."""
    ratios = np.asarray(ratios, float)
    if len(ratios) < 2 * period:
        raise MeasureError("two whole patterns are needed, the first to settle")
    last = ratios[-period:]
    if abs(last.mean() - word) > 1e-9:
        raise MeasureError(f"the pattern's mean ratio {last.mean()} is not {word}")
    error = np.cumsum(last - word)
    spectrum = np.fft.rfft(error - error.mean()) / period
    orders = np.arange(1, len(spectrum))
    powers = 2 * np.abs(spectrum[1:]) ** 2
    if period % 2 == 0:
        powers[-1] /= 2
    return orders / period, powers
