"""Cycle counts of the divider chain, period by period, against the word that commanded each period."""

import numpy as np

from measure import MeasureError, crossings


def input_edges(time, inp, inn):
    """Rising zero crossings of the differential input."""
    return crossings(time, np.asarray(inp, float) - np.asarray(inn, float), 0.0, "rise")


def fb_edges(time, fb, vdd, after):
    """Rising fb edges after a time, and the high time of each whole period between them."""
    rises = crossings(time, fb, 0.5 * vdd, "rise")
    falls = crossings(time, fb, 0.5 * vdd, "fall")
    rises = rises[rises > after]
    if len(rises) < 2:
        raise MeasureError(f"{len(rises)} fb rising edges after {after:.3g} s, so no whole period")
    highs = []
    for start, stop in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < stop)]
        if len(inside) != 1:
            raise MeasureError(f"{len(inside)} fb falling edges in the period from {start:.4g} s")
        highs.append(inside[0] - start)
    return rises, np.array(highs)


def period_counts(input_rises, fb_rises):
    """Input rising edges in (fb[k], fb[k+1]] for each pair of consecutive fb rising edges."""
    input_rises, fb_rises = np.asarray(input_rises, float), np.asarray(fb_rises, float)
    if len(fb_rises) < 2:
        raise MeasureError(f"{len(fb_rises)} fb rising edges, so no whole period")
    if len(input_rises) < 2 or input_rises[0] > fb_rises[0] or input_rises[-1] < fb_rises[-1]:
        raise MeasureError("the input edges do not span the fb edges")
    right = np.searchsorted(input_rises, fb_rises, side="right")
    return np.diff(right)


def counted_edges(input_rises, fb_rises):
    """The fb rising edges up to the input's last rising edge.

    A later edge ends a period whose last input cycle the run does not show, so it is left out."""
    input_rises, fb_rises = np.asarray(input_rises, float), np.asarray(fb_rises, float)
    if len(input_rises) == 0:
        raise MeasureError("no input edges")
    return fb_rises[fb_rises <= input_rises[-1]]


def word_at(time, bits, vdd, instants):
    """Ratio 16 + p0 + 2 p1 + 4 p2 + 8 p3 read from the p waveforms at each instant.

    A bit between 20 % and 80 % of vdd at an instant raises, since its word is then undecided."""
    if len(bits) != 4:
        raise MeasureError(f"{len(bits)} p waveforms, not 4")
    time = np.asarray(time, float)
    instants = np.asarray(instants, float)
    if len(instants) == 0 or instants.min() < time[0] or instants.max() > time[-1]:
        raise MeasureError("an instant lies outside the waveforms")
    ratio = np.full(len(instants), 16)
    for weight, wave in zip((1, 2, 4, 8), bits):
        level = np.interp(instants, time, np.asarray(wave, float)) / vdd
        if np.any((level > 0.2) & (level < 0.8)) or not np.all(np.isfinite(level)):
            raise MeasureError(f"p bit of weight {weight} is undecided at an fb edge")
        ratio += weight * (level >= 0.8)
    return ratio


def ratio_errors(counts, commands):
    """Periods whose count differs from their command, and the list of (index, count, command)."""
    counts, commands = np.asarray(counts), np.asarray(commands)
    if counts.shape != commands.shape or counts.ndim != 1 or len(counts) == 0:
        raise MeasureError("counts and commands must be equal, non-empty lists")
    wrong = np.nonzero(counts != commands)[0]
    return len(wrong), [(int(k), int(counts[k]), int(commands[k])) for k in wrong]


def tail_margin(time, tails, edges):
    """Smallest mean of Vds less Vdsat over one input cycle, over every tail and cycle.

    tails maps a tail's name to its (vds, vdsat) waveforms, and edges holds the input rising
    edges that bound the cycles. Returns the margin and the name of the tail that sets it."""
    time = np.asarray(time, float)
    edges = np.asarray(edges, float)
    if len(tails) == 0:
        raise MeasureError("no tail waveforms")
    if len(edges) < 2 or np.any(np.diff(edges) <= 0):
        raise MeasureError("fewer than two increasing cycle edges")
    if edges[0] < time[0] or edges[-1] > time[-1] or np.any(np.diff(time) <= 0):
        raise MeasureError("the cycle edges lie outside the waveforms")
    worst, name = np.inf, None
    for tail, (vds, vdsat) in tails.items():
        margin = np.asarray(vds, float) - np.asarray(vdsat, float)
        if margin.shape != time.shape or not np.all(np.isfinite(margin)):
            raise MeasureError(f"tail {tail}: waveforms missing or not finite")
        # running integral, read at the edges
        integral = np.concatenate(([0.0], np.cumsum(0.5 * (margin[1:] + margin[:-1]) * np.diff(time))))
        means = np.diff(np.interp(edges, time, integral)) / np.diff(edges)
        if means.min() < worst:
            worst, name = float(means.min()), tail
    return worst, name


def tank_periods(time, fb, tank_rises, vdd, word, after):
    """Wrong fb periods on a free-running tank at a fixed word, and the tank cycles of each whole period.

    Each whole period from the first fb rising edge after a time is counted in tank cycles. A period
    whose count is not the word is wrong, and so is each period that is missing against the tank's
    cycles after that time (every whole period but the first and last that fit)."""
    time, tank_rises = np.asarray(time, float), np.asarray(tank_rises, float)
    if word < 2:
        raise MeasureError(f"word {word} is not a divider ratio")
    if len(time) < 2 or not (time[0] <= after < time[-1]):
        raise MeasureError("the counting start lies outside the run")
    cycles = np.count_nonzero(tank_rises > after)
    expected = cycles // word - 1
    if expected < 2:
        raise MeasureError(f"{cycles} tank cycles after {after:.3g} s, too few for two periods of {word}")
    rises = crossings(time, fb, 0.5 * vdd, "rise")
    rises = counted_edges(tank_rises, rises[rises > after])
    counts = period_counts(tank_rises, rises) if len(rises) >= 2 else np.array([], int)
    return int(np.count_nonzero(counts != word)) + max(0, expected - len(counts)), counts
