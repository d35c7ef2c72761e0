#!/usr/bin/env python3
"""Bias bench figures from the two tables that benches/bias.sp writes in $SIGNOFF_DIR."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from measure import MeasureError, figure, read_table  # noqa: E402

START_TABLE = "bias_start.txt"
SWEEP_TABLE = "bias_sweep.txt"
OUTPUTS = ("pfd", "pump", "vco", "div", "cmp", "buf")

# settled values are taken over the last microsecond of the 6 us run
SETTLED_FROM_S = 5e-6
SETTLED_TO_S = 6e-6

START_BAND = 0.1
VMID_BAND_V = 1e-3

# the control window runs from 0.35 V to vdd - 0.35 V
WINDOW_EDGE_V = 0.35

# the compliance range at the consumer, 0.3 to 0.9 V
SWEEP_LOW_V = 0.3
SWEEP_HIGH_V = 0.9


def column(table, *names):
    """The first of these columns present; ngspice names a branch current i(v) or v#branch."""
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


def settle_time(time, error, band):
    """Last time the error falls through the band, interpolated; it must end inside the band."""
    time, error = np.asarray(time, float), np.asarray(error, float)
    if error[-1] >= band:
        raise MeasureError(f"the error ends at {error[-1]:.3g}, outside its band of {band:.3g}")
    outside = np.nonzero(error >= band)[0]
    if len(outside) == 0:
        raise MeasureError("the error is inside its band from the first point, so there is no start")
    last = outside[-1]
    t0, t1, e0, e1 = time[last], time[last + 1], error[last], error[last + 1]
    return float(t0 + (band - e0) * (t1 - t0) / (e1 - e0))


def compliance(vout, current, diode_v):
    """Largest change in percent of an output current over the sweep, against its current at the
    consumer's diode voltage."""
    vout, current = np.asarray(vout, float), np.asarray(current, float)
    if np.any(np.diff(vout) <= 0):
        raise MeasureError("the sweep voltage does not increase")
    if vout[0] > SWEEP_LOW_V + 1e-6 or vout[-1] < SWEEP_HIGH_V - 1e-6:
        raise MeasureError(f"the sweep covers {vout[0]:.3g} to {vout[-1]:.3g} V, "
                           f"not {SWEEP_LOW_V} to {SWEEP_HIGH_V} V")
    if not vout[0] <= diode_v <= vout[-1]:
        raise MeasureError(f"diode voltage {diode_v:.3g} V lies outside the sweep")
    reference = float(np.interp(diode_v, vout, current))
    if reference <= 0:
        raise MeasureError(f"output current {reference:.3g} A at the diode voltage is not positive")
    inside = (vout >= SWEEP_LOW_V - 1e-6) & (vout <= SWEEP_HIGH_V + 1e-6)
    return float(100 * np.max(np.abs(current[inside] / reference - 1)))


def analyse(start, sweep):
    """Figures of the bias bench from the start-up table and the compliance sweep table."""
    time = column(start, "time")
    supply = column(start, "v(vdd)")
    supply_v = window_mean(time, supply, SETTLED_FROM_S, SETTLED_TO_S)
    if not 0.9 < supply_v < 1.5:
        raise MeasureError(f"supply {supply_v:.3g} V is not a 1.2 V kit supply")
    figures = {}

    currents = {}
    for name in OUTPUTS:
        current = column(start, f"i(vm_{name})", f"vm_{name}#branch")
        currents[name] = window_mean(time, current, SETTLED_FROM_S, SETTLED_TO_S)
        figures[f"ib_{name}_ua"] = currents[name] * 1e6

    pump = column(start, "i(vm_pump)", "vm_pump#branch")
    if currents["pump"] <= 0:
        raise MeasureError("the pump reference current is not positive, so it has no start-up band")
    figures["start_us"] = settle_time(time, np.abs(pump / currents["pump"] - 1), START_BAND) * 1e6

    vmid = column(start, "v(vmid)")
    vmid_end = window_mean(time, vmid, SETTLED_FROM_S, SETTLED_TO_S)
    figures["vmid_settle_us"] = settle_time(time, np.abs(vmid - vmid_end), VMID_BAND_V) * 1e6
    figures["vmid_ratio"] = vmid_end / supply_v
    vlow = window_mean(time, column(start, "v(vlow)"), SETTLED_FROM_S, SETTLED_TO_S)
    vhigh = window_mean(time, column(start, "v(vhigh)"), SETTLED_FROM_S, SETTLED_TO_S)
    figures["vlow_v"] = vlow
    figures["vhigh_v"] = vhigh
    figures["vlow_inside_mv"] = (vlow - WINDOW_EDGE_V) * 1e3
    figures["vhigh_inside_mv"] = (supply_v - WINDOW_EDGE_V - vhigh) * 1e3

    drawn = column(start, "i(vbias_meter)", "vbias_meter#branch") * supply
    figures["power_mw"] = window_mean(time, drawn, SETTLED_FROM_S, SETTLED_TO_S) * 1e3

    vout = column(sweep, "v-sweep", "vout-sweep", "v(vout)")
    worst = 0.0
    for name in OUTPUTS:
        diode_v = window_mean(time, column(start, f"v(d_{name})"), SETTLED_FROM_S, SETTLED_TO_S)
        current = column(sweep, f"i(vc_{name})", f"vc_{name}#branch")
        worst = max(worst, compliance(vout, current, diode_v))
    figures["compliance_pct"] = worst
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR unset: run as signoff's post script")
    figures = analyse(read_table(Path(folder) / START_TABLE), read_table(Path(folder) / SWEEP_TABLE))
    for name, value in figures.items():
        figure(name, value)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
