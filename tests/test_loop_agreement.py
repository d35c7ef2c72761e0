"""The model beside the loop bench's runs: known answers from the model itself, and faulty inputs."""

import itertools
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "loop"))
sys.path.append(str(ROOT))
import agreement  # noqa: E402
import loop_measure  # noqa: E402
from measure import MeasureError  # noqa: E402
from model.sampled import Mash11  # noqa: E402

PERIOD = 10e-9
STEP = 0.25e-9
VDD = 1.2
WORD = 28.25


def curve(f0=2.825e9, gain=210e6, centre=0.62):
    controls = centre + np.array([-0.25, -0.125, 0.0, 0.125, 0.25])
    return loop_measure.TuningCurve(controls, f0 + gain * (controls - centre))


TANK = {"capacitance": 1.3e-12, "leakage": 2e-9, "divider_delay": 0.3e-9, "vctrl": 0.62}


def parts(icp=30e-6):
    return {"r1": 20.7e3, "c1": 56e-12, "c2_drawn": 2.0e-12, "wires": 30e-15,
            "transfer": agreement.transfer([-1.2e-9, 0.0, 1.2e-9], [-icp * 1.2e-9, 0.0, icp * 1.2e-9])}


def modelled(step_at=None, word=28.0, cycles=40, **options):
    """The model's phase errors; at the integer word 28 the divider adds no quantisation to them."""
    table = agreement.tuning_table(curve(f0=word / PERIOD), 0.62)
    loop = agreement.model(parts(**options), TANK, table, Mash11(word), VDD, PERIOD)
    return agreement.run_from(loop, 0.62, 0.62, STEP if step_at is None else 0.0, cycles, step_at=step_at, step=STEP)


def test_share_of_a_known_difference():
    run = np.array([250e-12, 200e-12, 120e-12])
    assert agreement.error_share_pct(run, run, STEP) == 0.0
    assert agreement.error_share_pct(run + np.array([0, 50e-12, -10e-12]), run, STEP) == pytest.approx(20.0)
    # a factor of 2 in the step halves the share
    assert agreement.error_share_pct(run + 50e-12, run, 2 * STEP) == pytest.approx(10.0)


def test_larger_of_two_in_either_order():
    assert agreement.larger({"settling run": 4.0, "step run": 9.0}) == ("step run", 9.0)
    assert agreement.larger({"step run": 9.0, "settling run": 4.0}) == ("step run", 9.0)
    assert agreement.larger({"settling run": 9.0, "step run": 4.0}) == ("settling run", 9.0)
    with pytest.raises(MeasureError):
        agreement.larger({})


def test_share_refuses_garbled_input():
    with pytest.raises(MeasureError):
        agreement.error_share_pct([1e-12, 2e-12], [1e-12], STEP)
    with pytest.raises(MeasureError):
        agreement.error_share_pct([1e-12], [np.nan], STEP)
    with pytest.raises(MeasureError):
        agreement.error_share_pct([], [], STEP)
    with pytest.raises(MeasureError):
        agreement.error_share_pct([1e-12], [1e-12], 0.0)


def test_modulator_placed_on_the_run_pattern():
    sequence = list(itertools.islice(Mash11(WORD), 40))
    for offset in (0, 3, 7):
        placed = agreement.aligned_modulator(WORD, sequence[offset:offset + 20])
        assert list(itertools.islice(placed, 30)) == sequence[offset:offset + 30]
    with pytest.raises(MeasureError):
        agreement.aligned_modulator(WORD, [28] * 20)
    with pytest.raises(MeasureError):
        agreement.aligned_modulator(WORD, sequence[:5])


def test_phase_step_decays_and_sign():
    errors = modelled(cycles=200)
    assert errors[0] == pytest.approx(STEP, abs=1e-15)
    # ref leads, so the pump raises the frequency and the error falls back through zero
    assert errors.min() < 0
    assert abs(errors[-8:]).max() < 0.05 * STEP
    assert errors[1] < errors[0]


def test_reference_step_in_the_model():
    errors = modelled(step_at=2)
    # locked before the step, but for the leakage's small offset
    assert abs(errors[0]) < 5e-12 and abs(errors[1]) < 5e-12
    # the reference edge comes 0.25 ns earlier, so fb lags it by the step
    assert errors[2] == pytest.approx(STEP, abs=5e-12)


def test_a_model_with_half_the_pump_differs_from_the_run():
    run = modelled(word=WORD)
    assert agreement.error_share_pct(modelled(word=WORD), run, STEP) == 0.0
    assert agreement.error_share_pct(modelled(word=WORD, icp=15e-6), run, STEP) > 5.0


def test_transfer_table_must_rise():
    with pytest.raises(MeasureError):
        agreement.transfer([0.0, 0.0, 1e-9], [0.0, 1e-15, 2e-15])


def test_model_phase_within_the_table_reach():
    # a 0.25 ns error decaying through zero stays inside a 1.2 ns table; the worst is its magnitude
    errors = np.array([0.25e-9, 0.1e-9, -0.05e-9, 0.01e-9])
    assert agreement.within_reach(errors, 1.2e-9) == pytest.approx(0.25e-9)
    assert agreement.within_reach(-errors, 1.2e-9) == pytest.approx(0.25e-9)
    # one cycle out at 1.3 ns, on either side, or at the reach itself, is outside
    for worst in (1.3e-9, -1.3e-9, 1.2e-9):
        with pytest.raises(MeasureError):
            agreement.within_reach(np.append(errors, worst), 1.2e-9)
    for bad in ([], [0.1e-9, np.nan]):
        with pytest.raises(MeasureError):
            agreement.within_reach(bad, 1.2e-9)
