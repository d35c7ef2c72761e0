"""Fractional spur of the sampled loop: the output phase at the divider edges and its highest line."""

import math

import numpy as np

from model.sampled import Mash11, SampledLoop


class Recorded:
    """A ratio source that keeps every ratio it hands out, so the oscillator's cycle count is known."""

    def __init__(self, source):
        self.source = source
        self.ratios = []

    def __iter__(self):
        return self

    def __next__(self):
        ratio = next(self.source)
        self.ratios.append(ratio)
        return ratio


def output_phase(edges, ratios, frequency, delay):
    """Oscillator phase (rad) at each divider edge against a carrier of FREQUENCY.

    Divider edge n follows the oscillator edge that ends the n-th divide cycle by DELAY, so the
    oscillator has counted the first n ratios there."""
    edges = np.asarray(edges, dtype=float)
    ratios = np.asarray(ratios, dtype=float)
    if edges.size < 2 or ratios.size < edges.size or not np.all(np.isfinite(edges)):
        raise ValueError("the output phase needs finite divider edges and a ratio for each")
    if not np.all(np.diff(edges) > 0):
        raise ValueError("the divider edges must rise in time")
    counted = np.cumsum(ratios[:edges.size])
    phase = 2 * math.pi * (frequency * (edges - delay) - counted)
    return phase - phase.mean()


def phase_spectrum(phase, rate):
    """Peak deviation of each bin of a Hann-windowed phase sequence sampled at RATE, and the bins' offsets."""
    window = np.hanning(phase.size)
    spectrum = np.abs(np.fft.rfft((phase - phase.mean()) * window)) * 2 / window.sum()
    return spectrum, np.fft.rfftfreq(phase.size, 1 / rate)


def highest_line(phase, rate, low, high):
    """Highest line (dBc) of a phase sequence sampled at RATE between LOW and HIGH, and its offset.

    A Hann window gives a tone of peak deviation A the height A / 2 relative to the carrier, read
    from its bin; the line's level is that, in dB, for the narrow-band phase modulation it makes."""
    phase = np.asarray(phase, dtype=float)
    if phase.size < 64 or not np.all(np.isfinite(phase)):
        raise ValueError("the spectrum needs at least 64 finite phase samples")
    spectrum, offsets = phase_spectrum(phase, rate)
    inside = (offsets >= low) & (offsets <= high)
    if not np.any(inside):
        raise ValueError(f"no bin lies between {low:g} and {high:g} Hz")
    peak = np.argmax(np.where(inside, spectrum, -np.inf))
    return 20 * math.log10(max(spectrum[peak], 1e-30) / 2), float(offsets[peak])


def fractional_spur(make_loop, word, settle=2048, cycles=16384, low=10e3, high=50e6, dither=True):
    """Worst line of the locked loop's output phase at WORD, from MAKE_LOOP(ratios).

    The loop is run SETTLE cycles to let the start pass, then CYCLES more whose divider edges give
    the phase. Returns the level in dBc and its offset in Hz."""
    ratios = Recorded(Mash11(word, dither=dither))
    loop = make_loop(ratios)
    loop.run(settle)
    # The first divider edge after the settling run ends the divide cycle in progress, or one before
    # it when that cycle's edge is still on its way through the divider's delay.
    first = len(ratios.ratios) - 1 - len(loop.fb_due)
    edges = []
    while len(edges) < cycles:
        cycle = loop.step()
        edges.extend(cycle.fb_edges)
    phase = output_phase(edges[:cycles], ratios.ratios[first:], word / loop.period, loop.delay)
    return highest_line(phase, 1 / loop.period, low, high)


def fitted_spur(tuning, transfer, fref, r1, c1, c2, leakage, delay, vctrl, word, **options):
    """fractional_spur of the sampled loop built from a corner's fitted parts, started at VCTRL."""
    def make_loop(ratios):
        return SampledLoop(tuning, ratios, fref=fref, r1=r1, c1=c1, c2=c2, transfer=transfer,
                           leakage=leakage, delay=delay, vmid=vctrl)
    return fractional_spur(make_loop, word, **options)


def check_lines(phase, rate, period, low=10e3, high=50e6):
    """Highest line (dBc) at a multiple of 1 / (PERIOD cycles) between LOW and HIGH, its offset, and
    the level of the first line.

    The phase must hold a whole number of periods, so that every line of the periodic disturbance
    falls on a bin."""
    phase = np.asarray(phase, dtype=float)
    if period < 2 or phase.size % period or phase.size // period < 8:
        raise ValueError(f"{phase.size} phase samples are not eight or more whole periods of {period}")
    if not np.all(np.isfinite(phase)):
        raise ValueError("the phase holds a value that is not finite")
    spectrum, offsets = phase_spectrum(phase, rate)
    lines = np.arange(phase.size // period, offsets.size, phase.size // period)
    lines = lines[(offsets[lines] >= low) & (offsets[lines] <= high)]
    if not lines.size:
        raise ValueError(f"no line of the disturbance lies between {low:g} and {high:g} Hz")
    peak = lines[np.argmax(spectrum[lines])]
    first = lines[0]
    if first != phase.size // period:
        raise ValueError("the first line of the disturbance lies outside the span")
    return (20 * math.log10(max(spectrum[peak], 1e-30) / 2), float(offsets[peak]),
            20 * math.log10(max(spectrum[first], 1e-30) / 2))


def disturbance_spur(make_loop, word, times, charges, cycles, settle=8, repeats=64):
    """Lines of the locked loop's output phase at WORD, dither off, while another block draws charge
    packets from vctrl once every CYCLES reference cycles.

    A packet of CHARGES (C) is drawn at each of TIMES (s) after the reference edge that starts a
    period. The loop runs SETTLE periods, so that the start has passed, and then REPEATS periods
    whose divider edges give the phase. Returns check_lines of that phase."""
    times, charges = np.asarray(times, dtype=float), np.asarray(charges, dtype=float)
    if times.ndim != 1 or times.shape != charges.shape or not times.size:
        raise ValueError("the disturbance needs a time for each charge packet")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(charges))):
        raise ValueError("a packet of the disturbance is not finite")
    if np.any(np.diff(times) < 0):
        raise ValueError("the packets of the disturbance must come in time order")
    ratios = Recorded(Mash11(word, dither=False))
    loop = make_loop(ratios)
    span = cycles * loop.period
    if times[0] < 0 or times[-1] >= span:
        raise ValueError(f"the packets must lie within the {cycles} cycles of a period")

    def period():
        start = loop.time
        loop.injections.extend(zip(start + times, -charges))
        return [edge for _ in range(cycles) for edge in loop.step().fb_edges]

    for _ in range(settle):
        period()
    first = len(ratios.ratios) - 1 - len(loop.fb_due)
    edges = []
    while len(edges) < repeats * cycles:
        edges.extend(period())
    count = repeats * cycles
    phase = output_phase(edges[:count], ratios.ratios[first:], word / loop.period, loop.delay)
    return check_lines(phase, 1 / loop.period, cycles)


def fitted_disturbance_spur(tuning, transfer, fref, r1, c1, c2, leakage, delay, vctrl, word, times, charges, cycles,
                            **options):
    """disturbance_spur of the sampled loop built from a corner's fitted parts, started at VCTRL."""
    def make_loop(ratios):
        return SampledLoop(tuning, ratios, fref=fref, r1=r1, c1=c1, c2=c2, transfer=transfer,
                           leakage=leakage, delay=delay, vmid=vctrl)
    return disturbance_spur(make_loop, word, times, charges, cycles, **options)
