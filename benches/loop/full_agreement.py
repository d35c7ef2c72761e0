#!/usr/bin/env python3
"""The sampled model beside the whole transistor loop of make loop-full, from its start to its end.

    python3 benches/loop/full_agreement.py LOOP_TXT MODEL_INPUTS_JSON --band 6

The model takes the fits that make loop-full measures at its own band and locked control (filter,
detector and pump with the output held there, control input, divider delay and the band's tuning
table, moved so that it gives the word at the locked control), and the run's own divider periods,
read from the edges of fb_div, where the detector sees them."""

import argparse
import itertools
import json
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.append(str(Path(__file__).resolve().parents[2]))
import agreement  # noqa: E402
import loop_measure  # noqa: E402
from measure import MeasureError  # noqa: E402
from model.sampled import Tuning  # noqa: E402

WORD = 28.25
STEP = 0.25e-9
PATTERN = 8
LOCKED_CYCLES = 64
START_SPAN = 1e-9


def inferred_ratios(fb_edges, frequency):
    """Oscillator cycles in each divider period, from the fb edges and the oscillator frequency."""
    cycles = np.diff(np.asarray(fb_edges, float)) * frequency
    ratios = np.rint(cycles)
    if cycles.size == 0 or np.max(np.abs(cycles - ratios)) > 0.25:
        raise MeasureError("the fb periods are not whole numbers of oscillator cycles at "
                           f"{frequency / 1e9:.4f} GHz")
    return ratios.astype(int)


def continued(ratios):
    """The run's divider periods, then its last pattern over and over: the model can take a period more
    than the run's last whole one, and at word 28.25 the modulator's pattern repeats every 8 periods."""
    ratios = [int(ratio) for ratio in ratios]
    if len(ratios) < PATTERN:
        raise MeasureError(f"{len(ratios)} divider periods, fewer than one pattern of {PATTERN}")
    return itertools.chain(ratios, itertools.cycle(ratios[-PATTERN:]))


def moved_table(vctrl, frequency, locked_vctrl, target):
    """A band's tuning table moved in frequency so that it gives the target at the locked control."""
    table = Tuning(vctrl, frequency)
    return Tuning(vctrl, np.asarray(frequency, float) + target - float(table(locked_vctrl)))


def compare(run, inputs, band, vdd):
    time = run["time"]
    ref = loop_measure.rising_edges(time, run["v(ref)"], vdd / 2)
    fb = loop_measure.rising_edges(time, run["fb_div"], vdd / 2)
    period = loop_measure.reference_period(ref)
    fb = fb[fb > ref[0] - period / 2]
    errors = loop_measure.phase_errors(ref, fb, period)
    if len(errors) < 2 * LOCKED_CYCLES:
        raise MeasureError(f"{len(errors)} reference cycles, too few to compare")

    target = WORD / period
    locked = loop_measure.period_mean(time, run["v(vctrl)"], ref[-LOCKED_CYCLES], ref[-1])
    curve = inputs["tuning"][str(band)]
    table = moved_table(curve["vctrl_v"], curve["frequency_hz"], locked, target)
    lock_point = min(inputs["lock_points"], key=lambda point: abs(point["target"] - target))
    parts = {"r1": inputs["r1_ohm"], "c1": inputs["c1_f"], "c2_drawn": inputs["c2_drawn_f"],
             "wires": inputs["vctrl_wires_f"],
             "transfer": agreement.transfer(inputs["charge_table"]["phase_s"], inputs["charge_table"]["charge_c"])}
    tank = {"capacitance": lock_point["capacitance"], "leakage": lock_point["leakage"],
            "divider_delay": inputs["divider_delay_s"]}
    ratios = inferred_ratios(fb[:len(errors) + 1], target)
    loop = agreement.model(parts, tank, table, continued(ratios), vdd, period)

    start = ref[0] - START_SPAN
    vctrl = loop_measure.period_mean(time, run["v(vctrl)"], start, ref[0])
    vc1 = loop_measure.period_mean(time, run["c1top"], start, ref[0])
    modelled = agreement.run_from(loop, vctrl, vc1, errors[0], len(errors))
    smooth = np.ones(PATTERN) / PATTERN
    return {
        "cycles": len(errors),
        "start_error_ns": errors[0] * 1e9,
        "locked_vctrl_v": locked,
        "model_error_pct": agreement.error_share_pct(modelled, errors, STEP),
        "model_error_mean8_pct": agreement.error_share_pct(np.convolve(modelled, smooth, mode="valid"),
                                                           np.convolve(errors, smooth, mode="valid"), STEP),
        "worst_cycle": int(np.argmax(np.abs(modelled - errors))),
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("run", type=Path, help="loop.txt of make loop-full")
    parser.add_argument("inputs", type=Path, help="model_inputs.json of the same make loop-full run")
    parser.add_argument("--band", type=int, required=True, help="the band that the run locked in")
    parser.add_argument("--vdd", type=float, default=1.2)
    args = parser.parse_args()
    run = loop_measure.read_run(args.run, ["time", "v(ref)", "fb_div", "v(vctrl)", "c1top"])
    inputs = json.loads(args.inputs.read_text())
    for name, value in compare(run, inputs, args.band, args.vdd).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, KeyError, ValueError) as error:
        print(f"full agreement failed: {error!r}", file=sys.stderr)
        sys.exit(1)
