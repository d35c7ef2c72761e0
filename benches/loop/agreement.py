"""The sampled loop model beside the loop bench's runs: the model started as each run starts, and the
difference of their phase errors cycle by cycle as a share of the 0.25 ns step."""

import itertools

import numpy as np

from measure import MeasureError
from model.sampled import Mash11, SampledLoop, Transfer, Tuning

# the tuning curve is tabulated this far either side of the lock point, every 5 mV
TABLE_REACH, TABLE_STEP = 0.3, 5e-3
# Divider periods compared to place the model's modulator on the run's pattern: at word 28.25 the
# pattern repeats every 8 periods, so 10 or more place it.
MATCHED, LEAST = 24, 10


def tuning_table(curve, centre, scale=1.0):
    """The fitted tuning curve as the model's table about the lock point, its frequency times scale."""
    volts = centre + np.arange(-TABLE_REACH, TABLE_REACH + TABLE_STEP / 2, TABLE_STEP)
    return Tuning(volts, scale * np.asarray(curve.frequency(volts), float))


def transfer(phases, charges):
    """Detector and pump as measured: net charge a cycle against fb less ref."""
    try:
        return Transfer(phases, charges)
    except ValueError as error:
        raise MeasureError(f"detector and pump table: {error}") from None


def aligned_modulator(word, ratios, longest=16):
    """The model's modulator from the point of its pattern at which the run's divider periods begin.

    ratios are the run's periods in oscillator cycles, from the first compared fb edge on."""
    ratios = [int(ratio) for ratio in ratios[:MATCHED]]
    if len(ratios) < LEAST:
        raise MeasureError(f"{len(ratios)} divider periods, too few to place the modulator")
    sequence = list(itertools.islice(Mash11(word), longest + len(ratios)))
    for offset in range(longest):
        if sequence[offset:offset + len(ratios)] == ratios:
            modulator = Mash11(word)
            for _ in range(offset):
                next(modulator)
            return modulator
    raise MeasureError(f"the run's divider periods {ratios} are nowhere in the modulator's pattern for word {word}")


def model(parts, tank, table, ratios, vdd, period):
    """The sampled loop with the filter as drawn, the control input and the oscillator as measured."""
    r1, c1, c2 = parts["r1"], parts["c1"], parts["c2_drawn"] + parts["wires"] + tank["capacitance"]
    # The model starts locked and takes a ratio for that start, so the run's modulator comes in after
    # it and its first ratio goes to the divide cycle that run_from places.
    loop = SampledLoop(table, 28, fref=1 / period, r1=r1, c1=c1, c2=c2, transfer=parts["transfer"],
                       leakage=tank["leakage"], delay=tank["divider_delay"], vmid=vdd / 2)
    loop.ratios = ratios
    return loop


def run_from(loop, vctrl, vc1, phase, cycles, step_at=None, step=0.0):
    """Phase error (fb less ref) of each reference cycle from a state at a reference edge. With step_at
    the reference edge of that cycle and every later one comes step earlier."""
    loop.vctrl, loop.vc1 = float(vctrl), float(vc1)
    loop.phase = float(phase)
    errors = []
    for index in range(cycles):
        if step_at is not None and index == step_at - 1:
            loop.period -= step
            cycle = loop.step()
            loop.period += step
        else:
            cycle = loop.step()
        errors.append(cycle.error)
    errors = np.array(errors)
    if not np.all(np.isfinite(errors)):
        raise MeasureError(f"the model closed no detector pair in cycle {int(np.argmax(~np.isfinite(errors)))}")
    return errors


def within_reach(model_errors, reach):
    """The model's phase errors must stay inside the phases its detector-and-pump table was measured
    over, or the model would run on the table's straight ends."""
    model_errors = np.asarray(model_errors, float)
    if model_errors.size == 0 or not np.all(np.isfinite(model_errors)):
        raise MeasureError("the model gave no finite phase errors")
    worst = float(np.max(np.abs(model_errors)))
    if not worst < reach:
        raise MeasureError(f"the model's phase error reached {worst * 1e9:.3f} ns, outside the table's "
                           f"{reach * 1e9:.3f} ns")
    return worst


def error_share_pct(model_errors, run_errors, step):
    """Largest difference of the model's phase errors from the run's, as a share of the step (%)."""
    model_errors, run_errors = np.asarray(model_errors, float), np.asarray(run_errors, float)
    if model_errors.shape != run_errors.shape or model_errors.size == 0:
        raise MeasureError(f"{model_errors.size} model cycles against {run_errors.size} run cycles")
    if not np.all(np.isfinite(run_errors)):
        raise MeasureError("a run phase error is not finite")
    if not step > 0:
        raise MeasureError(f"the step {step} must be positive")
    return float(np.max(np.abs(model_errors - run_errors)) / step * 100)


def larger(shares):
    """The larger share and its run's name, from {name: share}."""
    if not shares:
        raise MeasureError("no model comparison")
    name = max(shares, key=lambda key: shares[key])
    return name, shares[name]
