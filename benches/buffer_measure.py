#!/usr/bin/env python3
"""Output buffer figures from the table that benches/buffer.sp writes in $SIGNOFF_DIR."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from measure import MeasureError, crossings, figure, read_table  # noqa: E402

TABLE = "buffer.txt"

# the duty loop has settled 250 ns after the enable
SETTLED_S = 250e-9
PERIODS = 100

# disabled current, before the enable edge at 2 ns
OFF_FROM_S = 0.5e-9
OFF_TO_S = 1.9e-9

# a period further than this from the tank's is a swallowed or extra pulse
PERIOD_TOLERANCE = 0.1


def column(table, *names):
    for name in names:
        if name in table:
            return table[name]
    raise MeasureError(f"{names[0]} missing from the table")


def window_mean(time, value, start, stop):
    """Time-weighted mean of a waveform over start to stop, which the waveform must cover."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time[0] > start or time[-1] < stop or stop <= start:
        raise MeasureError(f"the waveform does not cover {start:.3g} to {stop:.3g} s")
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    samples = np.interp(grid, time, value)
    return float(np.sum((samples[1:] + samples[:-1]) * np.diff(grid)) / 2 / (stop - start))


def periods(time, out, level, start, count):
    """Rising edges of out from start, count whole periods of them, and the high share of each.

    A period with other than one falling edge inside raises."""
    rises = crossings(time, out, level, "rise")
    rises = rises[rises >= start]
    if len(rises) < count + 1:
        raise MeasureError(f"{len(rises)} rising edges of out after {start:.3g} s, "
                           f"fewer than {count + 1}")
    rises = rises[:count + 1]
    falls = crossings(time, out, level, "fall")
    shares = []
    for begin, end in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > begin) & (falls < end)]
        if len(inside) != 1:
            raise MeasureError(f"{len(inside)} falling edges in the period from {begin:.4g} s")
        shares.append((inside[0] - begin) / (end - begin))
    return rises, np.array(shares)


def capacitance(time, voltage, current, frequency, start, stop):
    """Input capacitance from the fundamentals of the voltage and the current into the input."""
    omega = 2 * np.pi * frequency
    cosine, sine = np.cos(omega * time), np.sin(omega * time)
    vc = window_mean(time, voltage * cosine, start, stop)
    vs = window_mean(time, voltage * sine, start, stop)
    ic = window_mean(time, current * cosine, start, stop)
    is_ = window_mean(time, current * sine, start, stop)
    # phasor of x is 2 (xc - j xs), so Im(I/V) = (ic vs - vc is) / (vc^2 + vs^2)
    magnitude = vc * vc + vs * vs
    if magnitude < 1e-4:
        raise MeasureError("no input swing at the tank frequency")
    return (ic * vs - vc * is_) / magnitude / omega


def analyse(table):
    time = column(table, "time")
    supply = column(table, "v(vdd)")
    tank = column(table, "v(tankp)")
    out = column(table, "v(out)")
    drawn = -column(table, "i(vsupply)", "vsupply#branch")
    supply_v = float(np.mean(supply))
    if not 0.9 < supply_v < 1.5:
        raise MeasureError(f"supply {supply_v:.3g} V is not a 1.2 V kit supply")
    figures = {}

    figures["off_ua"] = window_mean(time, drawn, OFF_FROM_S, OFF_TO_S) * 1e6

    # every output period from the settled point to the end against the tank's
    tank_rises = crossings(time, tank, float(np.mean(tank)), "rise")
    tank_rises = tank_rises[tank_rises >= SETTLED_S]
    if len(tank_rises) < 2:
        raise MeasureError("fewer than two tank periods after the loop has settled")
    frequency = (len(tank_rises) - 1) / (tank_rises[-1] - tank_rises[0])
    figures["tank_ghz"] = frequency * 1e-9
    rises = crossings(time, out, supply_v / 2, "rise")
    settled = rises[rises >= SETTLED_S]
    if len(settled) < 2:
        raise MeasureError("fewer than two rising edges of out after the loop has settled")
    cycles = np.diff(settled) * frequency
    figures["wrong_periods"] = int(np.sum(np.abs(cycles - 1) > PERIOD_TOLERANCE))

    edges, shares = periods(time, out, supply_v / 2, SETTLED_S, PERIODS)
    figures["duty_pct"] = 100 * float(np.mean(shares))
    start, stop = edges[0], edges[-1]
    figures["power_mw"] = window_mean(time, drawn * supply, start, stop) * 1e3

    voltage = column(table, "v(inp)")
    current = column(table, "i(vsenseinp)", "vsenseinp#branch")
    figures["cin_ff"] = capacitance(time, voltage, current, frequency, start, stop) * 1e15
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR unset: run as signoff's post script")
    for name, value in analyse(read_table(Path(folder) / TABLE)).items():
        figure(name, value)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
