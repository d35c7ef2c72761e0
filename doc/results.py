#!/usr/bin/env python3
"""Write the README's results table from a sign-off run's values.csv.

    python3 doc/results.py build/signoff/oro_spread/spec/values.csv

Rows are described below in the README's words; the limits come from the locked limits file. A
figure outside its limit is printed in bold with (unmet)."""

import csv
import math
import re
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
README = ROOT / "README.md"
LIMITS = ROOT / "signoff" / "oro_spread.limits.toml"
CONFIG = ROOT / "signoff" / "oro_spread.toml"
START = "<!-- results table: written by doc/results.py from a values.csv -->"
END = "<!-- end of results table -->"
CORNERS = ("tt", "slow", "fast")

# row, words, digits after the point, bench
ROWS = [
    ("range_low", "lowest covered frequency (GHz)", 4, "vco"),
    ("range_high", "highest covered frequency (GHz)", 4, "vco"),
    ("band_overlap", "smallest band overlap, share of step (%)", 1, "vco"),
    ("vco_band_step", "largest band step (MHz)", 2, "vco"),
    ("vco_startup", "oscillator start-up, lowest band (ns)", 2, "vco"),
    ("vco_frozen_band_drift", "drift of a band frozen at its lock point, worst of three (ppm/K, stretch, no limit)",
     1, "vco"),
    ("pfd_linearity", "detector and pump linearity over +-1 ns (%)", 2, "pfdcp"),
    ("pfd_zero_gain", "slope at zero over slope over +-1 ns", 3, "pfdcp"),
    ("pfd_no_inversion", "inversion steps over +-2 pi", 0, "pfdcp"),
    ("pfd_frequency_detect", "frequency detection at +-10 %", 3, "pfdcp"),
    ("ref_spur", "reference spur, untrimmed (dBc)", 1, "pfdcp"),
    ("pump_window_charge", "change of the net charge at zero error over the control window, code 16 (fC)", 3,
     "pfdcp"),
    ("pump_dump_offset", "worst dump less pump output over the control window, code 16 (mV)", 2, "pfdcp"),
    ("static_error", "static phase error after trim, worst over the window (ps)", 1, "trim"),
    ("static_error_mismatch", "static phase error after trim, worst of the mismatch samples (ps)", 1, "trim"),
    ("static_error_untrimmed", "static phase error before trim, mismatch samples (ps)", 1, "trim"),
    ("bias_start", "bias start after a 1 us supply ramp (us)", 2, "bias"),
    ("bias_start_slow_cold", "bias start, ss, 1.14 V, -40 C (us)", 2, "bias"),
    ("bias_start_fast_hot", "bias start, ff, 1.14 V, 125 C (us)", 2, "bias"),
    ("bias_compliance", "bias compliance over 0.3 to 0.9 V (%)", 2, "bias"),
    ("bias_ib_pfd", "detector bias current (uA)", 2, "bias"),
    ("bias_ib_pump", "pump bias current (uA)", 2, "bias"),
    ("bias_ib_vco", "oscillator bias current (uA)", 2, "bias"),
    ("bias_ib_div", "divider bias current (uA)", 2, "bias"),
    ("bias_ib_cmp", "comparator bias current (uA)", 2, "bias"),
    ("bias_ib_buf", "output buffer bias current (uA)", 2, "bias"),
    ("bias_power", "bias block power (mW)", 3, "bias"),
    ("bias_vlow_inside", "low window tap inside 0.35 V (mV)", 1, "bias"),
    ("bias_vlow_inside_slow_cold", "low window tap inside 0.35 V, ss, 1.14 V, -40 C (mV)", 1, "bias"),
    ("bias_vlow_inside_fast_hot", "low window tap inside 0.35 V, ff, 1.14 V, 125 C (mV)", 1, "bias"),
    ("bias_vhigh_inside", "high window tap inside vdd - 0.35 V (mV)", 1, "bias"),
    ("bias_vhigh_inside_slow_cold", "high window tap inside vdd - 0.35 V, ss, 1.14 V, -40 C (mV)", 1, "bias"),
    ("bias_vhigh_inside_fast_hot", "high window tap inside vdd - 0.35 V, ff, 1.14 V, 125 C (mV)", 1, "bias"),
    ("filter_preset", "filter preset settling (us)", 2, "filter"),
    ("filter_leak", "filter leakage into C1 (nA)", 3, "filter"),
    ("output_duty", "output duty at 2.87 GHz into 100 fF (%)", 1, "buffer"),
    ("output_duty_top_slow_cold", "output duty at 3.03 GHz, 0.2 V a side, ss, 1.14 V, -40 C (%)", 1, "buffer"),
    ("output_duty_fast_hot", "output duty, ff, 1.14 V, 125 C (%)", 1, "buffer"),
    ("buffer_pulses", "output periods missing or extra", 0, "buffer"),
    ("buffer_pulses_top_slow_cold", "output periods missing or extra at 3.03 GHz, ss, 1.14 V, -40 C", 0, "buffer"),
    ("buffer_power", "output buffer power (mW)", 2, "buffer"),
    ("buffer_off", "output buffer current when disabled (uA)", 1, "buffer"),
    ("buffer_input_cap", "output buffer input capacitance (fF)", 1, "buffer"),
    ("divider_ratio", "divider periods counted wrong, ratio changed every period, at 1.1 times the top and "
                      "0.9 times the bottom frequency", 0, "divider"),
    ("divider_tail_margin", "divider tail margin, Vds less Vdsat, worst of both runs (mV)", 1, "divider"),
    ("divider_fb_high", "shortest fb high time (ns)", 2, "divider"),
    ("divider_tank_tt_cold", "divider periods wrong or missing on the tank, bands 4 and 8, tt, 1.14 V, -40 C", 0,
     "divider_tank"),
    ("divider_tank_slow_cold", "divider periods wrong or missing on the tank, bands 4 and 8, ss, 1.14 V, -40 C", 0,
     "divider_tank"),
    ("divider_tank_slow_cold_high_supply", "divider periods wrong or missing on the tank, bands 4 and 8, ss, 1.26 V, "
                                           "-40 C", 0, "divider_tank"),
    ("divider_tank_top_slow_cold", "divider periods wrong or missing on the tank near 2.86 GHz, ratios 28 and 29, "
                                   "ss, 1.14 V, -40 C", 0, "divider_tank_top"),
    ("divider_tank_top_slow_cool", "divider periods wrong or missing on the tank near 2.86 GHz, ratios 28 and 29, "
                                   "ss, 1.14 V, -20 C", 0, "divider_tank_top"),
    ("cosim_pattern", "modulator ratio errors in ngspice (d_cosim)", 0, "cosim"),
    ("cosim_delay", "modulator word delay in ngspice (ns)", 2, "cosim"),
    ("comparator_decisions", "comparator wrong decisions at 2 mV", 0, "comparator"),
    ("comparator_decision_time", "comparator decision time (ns)", 2, "comparator"),
    ("comparator_kickback", "comparator kickback into vctrl (fC)", 2, "comparator"),
    ("comparator_kickback_tcap", "comparator kickback into tcap (fC)", 2, "comparator"),
    ("comparator_power", "comparator power (uW)", 0, "comparator"),
    ("comparator_window_charge", "comparator: charge into vctrl over a window check, tap change included (fC)", 3,
     "comparator"),
    ("comparator_window_peak", "comparator: largest change of vctrl during a window check (mV)", 2, "comparator"),
    ("comparator_window_decisions", "comparator: wrong decisions over a window check", 0, "comparator"),
    ("divider_headroom", "model: divider headroom over the highest oscillator frequency, read up to 20 (%)", 0, "model"),
    ("bandwidth_low", "model: lowest closed-loop bandwidth over 2.73 to 2.87 GHz (MHz)", 3, "model"),
    ("bandwidth_high", "model: highest closed-loop bandwidth over 2.73 to 2.87 GHz (MHz)", 3, "model"),
    ("peaking", "model: worst closed-loop peaking (dB)", 2, "model"),
    ("random_jitter", "model: random jitter, 10 kHz to 50 MHz, an estimate (ps rms)", 2, "model"),
    ("lock_time", "model, controller in Icarus: power-up to lock, worst of words 27.3, 28.0 and 28.7 (us)", 2,
     "model"),
    ("spread_deviation_low", "model, controller in Icarus: spread deviation, peak to peak (MHz)", 2, "model"),
    ("spread_deviation_high", "model, controller in Icarus: spread deviation, peak to peak (MHz)", 2, "model"),
    ("spread_rate", "model, controller in Icarus: spread rate (kHz)", 2, "model"),
    ("peak_reduction", "model, controller in Icarus: spectral peak lowered by the spread, 1 MHz resolution "
                       "bandwidth (dB, stretch)", 1, "model"),
    ("fractional_spur", "model: highest line of the output phase at words 28 + 2^-9 and 28 + 2^-12, dither on, "
                        "fref/16384 bins (dBc, stretch)", 1, "model"),
    ("logic_bench", "controller cases failed around the plants of tt, slow and fast (run once)", 0, "logic"),
    ("logic_reset", "controller outputs unknown after reset (run once)", 0, "logic"),
    ("lock_corners", "loop, settling run: worst of the last four 16-cycle windows (ppm)", 1, "loop"),
    ("lock_typical", "loop, transistor hold: worst of four 16-cycle windows (ppm)", 1, "loop"),
    ("lock_count", "loop, transistor step: count error over ten cycles", 0, "loop"),
    ("lock_sign", "loop, transistor step: sign of the correction", 0, "loop"),
    ("power", "loop, transistor step: supply power (mW)", 2, "loop"),
    ("model_agreement", "loop: model against the settling run and the step run, largest difference, share of "
                        "the step (%)", 1, "loop"),
]


def specs():
    """Row name to its [[spec]] entry, from the locked limits and the project's own rows."""
    rows = {}
    for path in (LIMITS, CONFIG):
        for spec in tomllib.loads(path.read_text()).get("spec", []):
            rows[spec["name"]] = spec
    return rows


def limits():
    """Row name to (min, max)."""
    return {name: (spec.get("min"), spec.get("max")) for name, spec in specs().items()}


def row_corners():
    """Row name to the corners it runs at: those it names, tt for a row of mismatch samples, which run
    there, and else every corner."""
    return {name: tuple(spec.get("corners", ("tt",) if "samples" in spec else CORNERS))
            for name, spec in specs().items()}


def read_values(path):
    """Row name to {column: [values]}, a crossing under its corner and samples under tt."""
    values = defaultdict(lambda: defaultdict(list))
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise ValueError(f"{path} has no row, where and value columns")
        for record in reader:
            value = float(record["value"])
            if not math.isfinite(value):
                raise ValueError(f"{path}: {record['row']} at {record['where']} is {record['value']}")
            corner = record["where"].split()[0]
            if corner not in CORNERS:
                corner = "tt"
            values[record["row"]][corner].append(value)
    return values


def worst(numbers, bound):
    """The value furthest outside or nearest to the limit: the largest against a max, else the smallest."""
    low, high = bound
    if high is not None:
        return max(numbers)
    if low is not None:
        return min(numbers)
    return numbers[0]


def cell(numbers, bound, digits):
    if not numbers:
        return "-"
    value = worst(numbers, bound)
    text = f"{value:.{digits}f}"
    low, high = bound
    if (low is not None and value < low) or (high is not None and value > high):
        text = f"**{text} (unmet)**"
    if len(numbers) > 1:
        text += f" (worst of {len(numbers)})"
    return text


def limit_text(bound):
    low, high = bound
    if low is not None and high is not None:
        return f"{low:g}" if low == high else f"{low:g} to {high:g}"
    if high is not None:
        return f"at most {high:g}"
    if low is not None:
        return f"at least {low:g}"
    return "none (printed)"


def table(values):
    bounds = limits()
    runs_at = row_corners()
    lines = ["| Row | Limit | tt | slow | fast | Bench |", "|---|---|---|---|---|---|"]
    for row, words, digits, bench in ROWS:
        if row not in values:
            # the run gave the row no value, since one of its runs failed: the row stays, marked so
            cells = ["**no value**" if corner in runs_at[row] else "-" for corner in CORNERS]
        else:
            cells = [cell(values[row].get(corner, []), bounds[row], digits) for corner in CORNERS]
        lines.append(f"| {words} | {limit_text(bounds[row])} | " + " | ".join(cells) + f" | {bench} |")
    return "\n".join(lines)


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: doc/results.py VALUES_CSV")
    text = README.read_text()
    pattern = re.compile(re.escape(START) + r".*?" + re.escape(END), re.S)
    if not pattern.search(text):
        sys.exit("README.md lacks the results table's markers")
    block = f"{START}\n{table(read_values(sys.argv[1]))}\n{END}"
    README.write_text(pattern.sub(lambda _: block, text))


if __name__ == "__main__":
    main()
