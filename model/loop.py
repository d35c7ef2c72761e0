"""Linear model of the charge-pump loop, sampled at the reference and in continuous time."""

import math

import numpy as np


def check_positive(**values):
    for name, value in values.items():
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be positive and finite, not {value!r}")


def _frequencies(f):
    f = np.asarray(f, dtype=float)
    if f.size == 0 or not np.all(np.isfinite(f)) or np.any(f < 0):
        raise ValueError("frequencies must be finite, non-negative and at least one")
    return f


class Loop:
    """Type-2 third-order loop: pump Icp, filter R1 + C1 in parallel with C2, oscillator Kvco, divider N.

    The pump delivers one charge packet Icp e a reference cycle, where e is the time by which the
    reference edge leads the divider edge. Between packets the filter and the oscillator phase are
    advanced exactly, which gives the loop gain G(z). The divider's own delay shifts the packet
    inside the oscillator's divide cycle (modified z-transform)."""

    def __init__(self, fref=100e6, ratio=28.0, kvco=200e6, icp=30e-6, r1=20.7e3, c1=56e-12,
                 c2=2.4e-12, delay=0.0):
        check_positive(fref=fref, ratio=ratio, kvco=kvco, icp=icp, r1=r1, c1=c1, c2=c2)
        if not (math.isfinite(delay) and delay >= 0):
            raise ValueError(f"delay must be zero or positive, not {delay!r}")
        self.fref, self.ratio, self.kvco, self.icp = fref, ratio, kvco, icp
        self.r1, self.c1, self.c2, self.delay = r1, c1, c2, delay

        # filter seen from vctrl: 1/(s C) plus R1 beta^2 through the pole
        self.period = 1 / fref
        self.f_out = ratio * fref
        self.total = c1 + c2
        self.beta = c1 / self.total
        self.tau = r1 * c1 * c2 / self.total
        self.r_effective = r1 * self.beta ** 2

        # a volt-second on vctrl pulls the divider edge in by Kvco/f_out, a second of error brings Icp
        self.gain = icp * kvco / self.f_out
        cycles, self.offset = divmod(delay, self.period)
        self.latency = int(cycles)

    # filter and continuous-time loop

    def impedance(self, f):
        s = 2j * np.pi * _frequencies(f)
        with np.errstate(divide="ignore", invalid="ignore"):
            return (1 + s * self.r1 * self.c1) / (s * self.total * (1 + s * self.tau))

    def open_loop_continuous(self, f):
        f = _frequencies(f)
        s = 2j * np.pi * f
        with np.errstate(divide="ignore", invalid="ignore"):
            return self.icp * self.kvco * self.impedance(f) / (self.ratio * s) * np.exp(-s * self.delay)

    def closed_loop_continuous(self, f):
        return _closed(self.open_loop_continuous(f))

    # sampled loop

    def packet_integrals(self, count):
        """Volt-seconds on vctrl per coulomb of one packet, over each of the next COUNT divide cycles.

        A packet q raises vctrl by q/C for good and by q beta/C2 decaying with tau. Cycle 0 is the
        rest of the divide cycle in which the packet lands, cycle n the n-th one after it."""
        period, tau, offset = self.period, self.tau, self.offset
        start = np.maximum(np.arange(count) * period - offset, 0.0)
        stop = np.arange(1, count + 1) * period - offset
        ramp = (stop - start) / self.total
        decay = self.r_effective * (np.exp(-start / tau) - np.exp(-stop / tau))
        return ramp + decay

    def packet_transform(self, z):
        """Sum over n of packet_integrals(n) z^-n, in closed form."""
        period, tau, offset = self.period, self.tau, self.offset
        pole = math.exp(-period / tau)
        first = (period - offset) / self.total + self.r_effective * (1 - math.exp(-(period - offset) / tau))
        ramp = period / self.total / (z - 1)
        decay = self.r_effective * (1 - pole) * math.exp(-(period - offset) / tau) / (z - pole)
        return first + ramp + decay

    def open_loop(self, f):
        z = np.exp(2j * np.pi * _frequencies(f) * self.period)
        with np.errstate(divide="ignore", invalid="ignore"):
            return self.gain * z ** -self.latency * self.packet_transform(z) / (z - 1)

    def closed_loop(self, f):
        return _closed(self.open_loop(f))

    def step_response(self, step_s, cycles):
        """Detector phase error (s) in each cycle after every reference edge is advanced by step_s.

        The first error is step_s. Each later one is the last minus the divider edge's shift:
        e[k+1] = e[k] - gain sum_j Icp e[j] I[k - latency - j]."""
        if cycles < 1:
            raise ValueError("at least one cycle")
        integrals = self.packet_integrals(cycles)
        errors = np.zeros(cycles)
        errors[0] = step_s
        for k in range(cycles - 1):
            last = k - self.latency
            shift = np.dot(errors[:last + 1], integrals[last::-1]) if last >= 0 else 0.0
            errors[k + 1] = errors[k] - self.gain * shift
        return errors

    # loop figures

    def zero(self):
        return 1 / (2 * np.pi * self.r1 * self.c1)

    def pole(self):
        return 1 / (2 * np.pi * self.tau)

    def crossover(self):
        return _falling_crossing(lambda f: np.abs(self.open_loop(f)), 1.0, self.fref)

    def phase_margin(self):
        margin = 180 + np.angle(self.open_loop(self.crossover()), deg=True)
        return float(margin - 360 if margin > 180 else margin)

    def bandwidth(self):
        return _falling_crossing(lambda f: np.abs(self.closed_loop(f)), 1 / math.sqrt(2), self.fref)

    def peaking_db(self):
        return 20 * math.log10(_largest(lambda f: np.abs(self.closed_loop(f)), self.fref))

    # noise transfers, output phase in rad per unit of each source, magnitude squared

    def sensitivity(self, f):
        return np.abs(1 / (1 + self.open_loop(f))) ** 2

    def gain_reference_time(self, f):
        return (2 * np.pi * self.f_out) ** 2 * np.abs(self.closed_loop(f)) ** 2

    def gain_pump_current(self, f):
        # The current is injected continuously, so its forward path is the continuous filter and
        # only the correction goes through the sampled loop.
        s = 2j * np.pi * _frequencies(f)
        with np.errstate(divide="ignore", invalid="ignore"):
            forward = 2 * np.pi * self.kvco * self.impedance(f) / s
        return np.abs(forward) ** 2 * self.sensitivity(f)

    def gain_r1_voltage(self, f):
        s = 2j * np.pi * _frequencies(f)
        with np.errstate(divide="ignore", invalid="ignore"):
            forward = 2 * np.pi * self.kvco * self.beta / ((1 + s * self.tau) * s)
        return np.abs(forward) ** 2 * self.sensitivity(f)

    def gain_oscillator(self, f):
        return self.sensitivity(f)


def _closed(open_loop):
    with np.errstate(invalid="ignore"):
        closed = open_loop / (1 + open_loop)
    return np.where(np.isfinite(open_loop), closed, 1.0)


def _grid(fref):
    return np.geomspace(fref * 1e-6, fref / 2, 4001)


def _falling_crossing(function, level, fref):
    """First frequency where FUNCTION falls through LEVEL, found on a grid and then by bisection."""
    grid = _grid(fref)
    values = function(grid)
    below = np.flatnonzero(values < level)
    if values[0] < level or below.size == 0:
        raise ValueError(f"the response does not fall through {level:.3g} below fref/2")
    low, high = grid[below[0] - 1], grid[below[0]]
    for _ in range(60):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if function(middle) >= level else (low, middle)
    return math.sqrt(low * high)


def _largest(function, fref):
    """Largest value of FUNCTION, from the grid's peak refined by golden-section search."""
    grid = _grid(fref)
    peak = int(np.argmax(function(grid)))
    low, high = math.log(grid[max(peak - 1, 0)]), math.log(grid[min(peak + 1, grid.size - 1)])
    golden = (math.sqrt(5) - 1) / 2
    for _ in range(80):
        left, right = high - golden * (high - low), low + golden * (high - low)
        if function(math.exp(left)) >= function(math.exp(right)):
            high = right
        else:
            low = left
    return float(function(math.exp((low + high) / 2)))


# jitter

def integrated_jitter(f, psd_rad2_per_hz, f_out, f_low=10e3, f_high=50e6):
    """Rms jitter (s) of a one-sided phase PSD at the oscillator, integrated from f_low to f_high."""
    f = np.asarray(f, dtype=float)
    psd = np.asarray(psd_rad2_per_hz, dtype=float)
    check_positive(f_out=f_out, f_low=f_low, f_high=f_high)
    if f.ndim != 1 or f.shape != psd.shape or f.size < 2:
        raise ValueError("f and the PSD must be 1-D of the same length, at least two points")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(psd)) and np.all(psd >= 0)):
        raise ValueError("f and the PSD must be finite, and the PSD non-negative")
    if np.any(np.diff(f) <= 0):
        raise ValueError("f must rise strictly")
    if not f[0] <= f_low < f_high <= f[-1]:
        raise ValueError(f"the PSD spans {f[0]:.3g} to {f[-1]:.3g} Hz, not {f_low:.3g} to {f_high:.3g} Hz")

    band = np.concatenate(([f_low], f[(f > f_low) & (f < f_high)], [f_high]))
    variance = np.trapezoid(np.interp(band, f, psd), band)
    return math.sqrt(variance) / (2 * np.pi * f_out)


def mash11_phase_psd(f, fref, f_out):
    """One-sided PSD (rad^2/Hz) of the oscillator phase that the MASH 1-1 quantisation imposes.

    The ratio error is (1 - z^-1)^2 times a uniform quantisation error of variance 1/12, and one
    oscillator cycle is 2 pi, so the phase is 2 pi (1 - z^-1) times that error. Its integral over
    0 to fref/2 is (2 pi)^2 / 6."""
    check_positive(fref=fref, f_out=f_out)
    if f_out <= fref:
        raise ValueError("the oscillator must run above the reference")
    f = _frequencies(f)
    difference = (2 * np.sin(np.pi * f / fref)) ** 2
    return 2 * (2 * np.pi) ** 2 / (12 * fref) * difference
