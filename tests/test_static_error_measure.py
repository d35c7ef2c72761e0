"""Static error figures on made-up decisions, drifts and pump currents with known answers."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import static_error as se  # noqa: E402
import static_error_measure as sm  # noqa: E402
from measure import MeasureError  # noqa: E402

PERIOD = 10e-9
GUARD = 0.5e-9


# comparator offset

def test_offset_halfway_between_the_decisions():
    differences = np.array([-3, -2, -1, 0, 1, 2, 3]) * 1e-3
    above = differences > 0.4e-3
    offset, low, high = sm.comparator_offset(differences, above)
    assert (low, high) == pytest.approx((0.0, 1e-3))
    assert offset == pytest.approx(0.5e-3)


def test_offset_from_a_falling_sweep_and_a_negative_offset():
    differences = np.array([3, 1.5, 0, -1.5, -3]) * 1e-3
    offset, _, _ = sm.comparator_offset(differences, differences > -2e-3)
    assert offset == pytest.approx(-2.25e-3)


def test_offset_from_decisions_in_any_order():
    differences = np.array([0.2, -5, 4, -0.6, 1.1]) * 1e-3
    above = differences > 0
    forward = sm.comparator_offset(differences, above)
    backward = sm.comparator_offset(differences[::-1], above[::-1])
    assert forward == pytest.approx(backward)
    assert forward[0] == pytest.approx(-0.2e-3)


def test_offset_needs_decisions_both_ways():
    with pytest.raises(MeasureError):
        sm.comparator_offset([1e-3, 2e-3], [True, True])
    with pytest.raises(MeasureError):
        sm.comparator_offset([1e-3, 2e-3], [False, False])


def test_offset_takes_decisions_either_way_close_to_the_threshold():
    offset, below, above = sm.comparator_offset([0.144e-3, 0.097e-3, -1e-3, 2e-3], [False, True, False, True])
    assert (below, above) == pytest.approx((0.144e-3, 0.097e-3))
    assert offset == pytest.approx(0.1205e-3)


def test_offset_refuses_decisions_no_offset_explains():
    with pytest.raises(MeasureError):
        sm.comparator_offset([1e-3, 2e-3], [True, False])


def test_offset_refuses_missing_or_garbled_input():
    with pytest.raises(MeasureError):
        sm.comparator_offset([], [])
    with pytest.raises(MeasureError):
        sm.comparator_offset([1e-3, np.nan], [False, True])
    with pytest.raises(MeasureError):
        sm.comparator_offset([1e-3, 2e-3, 3e-3], [False, True])
    with pytest.raises(MeasureError):
        sm.comparator_offset([1e-3, 2e-3, 3e-3], [False, True, False])


# the trim's search

def walked_code(drift, offset):
    """What rtl/trim.sv keeps: one code at a time from 16 until the decision changes."""
    first = drift(16) > offset
    code = 16
    for _ in range(sm.MOST_STEPS):
        code = min(31, max(0, code + (-1 if first else 1)))
        if (drift(code) > offset) != first:
            return code, False
    return code, True


def search(drift, offset, guess=5.5e-3):
    steps = {}
    while True:
        code, failed = sm.next_trim_code(steps, offset, guess)
        if failed is not None:
            return code, failed, steps
        assert code not in steps
        steps[code] = (drift(code), drift(code) > offset)


@pytest.mark.parametrize("balance", [10.3, 10.7, 14.5, 16.2, 17.5, 21.9, 27.1])
@pytest.mark.parametrize("offset", [-3e-3, 0.0, 2.5e-3])
def test_search_keeps_the_code_the_trim_walks_to(balance, offset):
    def drift(code):
        return (code - balance) * 5.7e-3

    code, failed, steps = search(drift, offset)
    assert (code, failed) == walked_code(drift, offset)
    assert len(steps) <= 4


def test_search_with_a_wrong_guess_of_the_drift_per_code():
    def drift(code):
        return (code - 9.4) * 2.5e-3 + 0.02e-3 * (code - 16) ** 2

    code, failed, steps = search(drift, 1e-3, guess=11e-3)
    assert (code, failed) == walked_code(drift, 1e-3)
    assert len(steps) <= 6


def test_search_fails_beyond_the_range():
    def drift(code):
        return (code - 40) * 5.7e-3

    code, failed, _ = search(drift, 0.0)
    assert (code, failed) == (31, True)

    def high(code):
        return (code + 8) * 5.7e-3

    assert search(high, 0.0)[:2] == (0, True)


def test_search_refuses_decisions_against_the_code():
    steps = {16: (-10e-3, False), 18: (5e-3, True), 20: (8e-3, False)}
    with pytest.raises(MeasureError):
        sm.next_trim_code(steps, 0.0, 5.5e-3)
    with pytest.raises(MeasureError):
        sm.next_trim_code({16: (5e-3, True), 12: (8e-3, True)}, 0.0, 5.5e-3)


def test_search_refuses_garbled_drifts():
    with pytest.raises(MeasureError):
        sm.next_trim_code({16: (np.nan, True)}, 0.0, 5.5e-3)
    with pytest.raises(MeasureError):
        sm.next_trim_code({16: (5e-3, True), 20: (6e-3, False)}, 0.0, 5.5e-3)


def test_drift_per_code():
    drifts = {16: 3e-3, 13: -14.1e-3, 14: -8.4e-3}
    assert sm.drift_per_code(drifts) == pytest.approx(5.7e-3)
    with pytest.raises(MeasureError):
        sm.drift_per_code({16: 3e-3})


# static error at a lock point

def pulses(charges, phases):
    """A pump current that moves each cycle's charge in a 200 ps pulse after the later edge."""
    time = np.arange(0.0, (len(charges) + 3) * PERIOD, 10e-12)
    current = np.zeros_like(time)
    refs = 20e-9 + PERIOD * np.arange(len(charges))
    for ref, phase, charge in zip(refs, phases, charges):
        start = ref + max(phase, 0.0) + 100e-12
        inside = (time >= start) & (time < start + 200e-12)
        current[inside] += charge / (np.count_nonzero(inside) * 10e-12)
    return time, current, refs


def lock_case(charge, gain, gain_phases=(-60e-12, -20e-12, 20e-12, 60e-12), zero_phase=0.0):
    phases = np.concatenate((np.full(40, zero_phase), np.repeat(gain_phases, 2)))
    charges = charge + gain * (phases - zero_phase)
    time, current, refs = pulses(charges, phases)
    gain_cycles = [41, 43, 45, 47]
    return sm.lock_point_error(time, current, refs, phases, range(34, 40), gain_cycles, PERIOD, GUARD)


def test_lock_point_error_known_answer():
    error, charge, gain, crossing = lock_case(0.9e-15, 30e-6)
    assert charge == pytest.approx(0.9e-15, rel=1e-3)
    assert gain == pytest.approx(30e-6, rel=1e-3)
    assert error == pytest.approx(-30e-12, rel=1e-3)
    assert crossing == pytest.approx(-30e-12, rel=1e-3)


def test_lock_point_error_sign_and_scale():
    assert lock_case(-0.6e-15, 30e-6)[0] == pytest.approx(20e-12, rel=1e-3)
    assert lock_case(-0.6e-15, 15e-6)[0] == pytest.approx(40e-12, rel=1e-3)


def test_lock_point_error_counts_the_phase_of_the_zero_cycles():
    error, _, _, _ = lock_case(0.0, 30e-6, zero_phase=6e-12)
    assert error == pytest.approx(6e-12, rel=1e-3)


def test_lock_point_error_gain_cycles_in_either_order():
    forward = lock_case(0.45e-15, 30e-6)
    backward = lock_case(0.45e-15, 30e-6, gain_phases=(60e-12, 20e-12, -20e-12, -60e-12))
    assert forward == pytest.approx(backward, rel=1e-6)


def test_lock_point_error_refuses_a_falling_gain():
    with pytest.raises(MeasureError):
        lock_case(0.45e-15, -30e-6)


def test_lock_point_error_refuses_gain_cycles_on_one_side():
    with pytest.raises(MeasureError):
        lock_case(0.45e-15, 30e-6, gain_phases=(10e-12, 20e-12, 30e-12, 40e-12))


def test_lock_point_error_refuses_missing_data():
    phases = np.concatenate((np.zeros(40), np.repeat([-60e-12, -20e-12, 20e-12, 60e-12], 2)))
    time, current, refs = pulses(np.zeros(48), phases)
    with pytest.raises(MeasureError):
        sm.lock_point_error(time[:1000], current[:1000], refs, phases, range(34, 40), [41, 43, 45, 47], PERIOD,
                            GUARD)
    with pytest.raises(MeasureError):
        sm.lock_point_error(time, current, refs, phases, [], [41, 43, 45, 47], PERIOD, GUARD)
    with pytest.raises(MeasureError):
        sm.lock_point_error(time, current, refs, phases, range(34, 40), [41, 43], PERIOD, GUARD)


def test_worst_magnitude_keeps_the_sign_in_either_order():
    assert sm.worst_magnitude([3e-12, -7e-12, 5e-12]) == pytest.approx(-7e-12)
    assert sm.worst_magnitude([5e-12, -7e-12, 3e-12][::-1]) == pytest.approx(-7e-12)
    assert sm.worst_magnitude([-2e-12, 9e-12]) == pytest.approx(9e-12)
    with pytest.raises(MeasureError):
        sm.worst_magnitude([])
    with pytest.raises(MeasureError):
        sm.worst_magnitude([1.0, np.nan])


# the bench's waves

def test_lock_point_gain_cycles_hold_their_offsets():
    _, refs, offsets, stop = se.lock_point(1.2, 0.35, 16)
    assert np.all(offsets[: se.ZERO_CYCLES.stop] == 0)
    assert list(offsets[se.ZERO_CYCLES.stop:]) == [-60e-12, -60e-12, -20e-12, -20e-12, 20e-12, 20e-12,
                                                   60e-12, 60e-12]
    assert stop > refs[-1] + PERIOD - GUARD


def test_integration_decides_after_trim_cycles_on_tcap():
    points, clock, _ = se.integration(1.2, 0.35, 21)
    rise = points["trim_mode"][1][0]
    assert clock[se.HOLD_CYCLES] < rise < clock[se.HOLD_CYCLES + 1]
    assert clock[-2] - clock[se.HOLD_CYCLES] == pytest.approx(se.TRIM_CYCLES * PERIOD)
    levels = [points[f"trim{bit}"][0][1] > 0.6 for bit in range(5)]
    assert sum(level << bit for bit, level in enumerate(levels)) == 21


def test_preset_stays_off_and_the_hold_ends_before_the_first_edge():
    points, clock, _ = se.integration(1.2, 0.35, 16)
    lock, refs, _, _ = se.lock_point(1.2, 0.85, 16)
    for source in (points, lock):
        assert all(level == 0.0 for _, level in source["preset"])
    assert all(level == 0.85 for _, level in lock["level"])
    assert 0 < se.HOLD_RELEASE < clock[0] and se.HOLD_RELEASE < refs[0]


# the run's own checks

def run_table(stop=100e-9, current_after=0.0, release=10e-9):
    time = np.linspace(0.0, stop, 201)
    current = np.where(time > release, current_after, 5e-6)
    return {"time": time, "i(vhold)": current}


def test_run_check_passes_a_whole_released_run():
    se.check_run(run_table(current_after=2e-12), 100e-9, 10e-9)
    # a held run carries current to its end
    se.check_run(run_table(current_after=5e-6), 100e-9)


def test_run_check_refuses_a_run_that_ended_early():
    with pytest.raises(MeasureError):
        se.check_run(run_table(stop=60e-9), 100e-9)


def test_run_check_refuses_a_hold_that_was_not_released():
    with pytest.raises(MeasureError):
        se.check_run(run_table(current_after=5e-9), 100e-9, 10e-9)
    with pytest.raises(MeasureError):
        se.check_run(run_table(current_after=-5e-9), 100e-9, 10e-9)


def test_run_check_refuses_missing_or_garbled_tables():
    with pytest.raises(MeasureError):
        se.check_run({"time": np.linspace(0, 1e-7, 5)}, 100e-9)
    with pytest.raises(MeasureError):
        se.check_run({"time": np.array([]), "i(vhold)": np.array([])}, 100e-9)
    with pytest.raises(MeasureError):
        se.check_run({"time": np.linspace(0, 1e-7, 5), "i(vhold)": np.zeros(4)}, 100e-9)


def test_comparator_is_clocked_from_the_reference_in_integrations_only(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")
    deck = se.testbench("header.spice", "cells.spice", 1.2)
    assert "xgate_clk clk_gated ref_logic clock_enable vdd 0 sg13g2_and2_1" in deck
    assert not any(line.startswith("vclk ") for line in deck.splitlines())
    points, _, _ = se.integration(1.2, 0.35, 16)
    lock, _, _, _ = se.lock_point(1.2, 0.35, 16)
    assert all(level == 1.2 for _, level in points["clock_enable"])
    assert all(level == 0.0 for _, level in lock["clock_enable"])
