import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import pfdcp_measure as pm  # noqa: E402
from measure import MeasureError  # noqa: E402

T = 10e-9
ICP = 30e-6


def pump_current(phases, overlap=0.3e-9, up=ICP, dn=ICP, step=5e-12, first=20e-9):
    """Ideal pump current for a list of per-cycle phases: up from the ref edge, down from the fb
    edge, both ending together overlap after the later edge."""
    ref = first + T * np.arange(len(phases))
    time = np.arange(0, ref[-1] + 2 * T, step)
    current = np.zeros_like(time)
    for edge, phase in zip(ref, phases):
        fb = edge + phase
        end = max(edge, fb) + overlap
        current += up * ((time >= edge) & (time < end))
        current -= dn * ((time >= fb) & (time < end))
    return time, current, ref


def test_window_charge_of_a_pulse():
    time = np.linspace(0, 10e-9, 10001)
    current = np.where((time >= 2e-9) & (time < 3e-9), ICP, 0.0)
    assert pm.window_charge(time, current, 1e-9, 5e-9) == pytest.approx(30e-15, rel=1e-3, abs=0)
    # a window that cuts the pulse in half
    assert pm.window_charge(time, current, 2.5e-9, 6e-9) == pytest.approx(15e-15, rel=2e-3, abs=0)


def test_cycle_charges_follow_the_phase_with_sign():
    phases = np.array([-2e-9, -2e-9, 0.0, 0.0, 1e-9, 1e-9, 9.5e-9, 9.5e-9])
    time, current, ref = pump_current(phases)
    charges = pm.cycle_charges(time, current, ref, phases, T)
    assert charges[1] == pytest.approx(-2e-9 * ICP, rel=1e-2, abs=0)
    assert charges[3] == pytest.approx(0.0, abs=1e-17)
    assert charges[5] == pytest.approx(1e-9 * ICP, rel=1e-2, abs=0)
    # pulses that run into the next cycle are still counted once a period
    assert charges[7] == pytest.approx(9.5e-9 * ICP, rel=1e-2, abs=0)


def test_cycle_charges_see_a_mismatch_at_zero():
    phases = np.zeros(4)
    time, current, ref = pump_current(phases, up=1.1 * ICP)
    charges = pm.cycle_charges(time, current, ref, phases, T)
    assert charges[2] == pytest.approx(0.1 * ICP * 0.3e-9, rel=3e-2, abs=0)  # one 5 ps step of 300 ps at the edges


def test_line_and_inl():
    phases = np.linspace(-1e-9, 1e-9, 21)
    charges = ICP * phases + 1e-15
    assert pm.line_fit(phases, charges)[0] == pytest.approx(ICP)
    assert pm.inl_pct(phases, charges) == pytest.approx(0.0, abs=1e-9)
    bent = charges.copy()
    bent[10] += 0.05 * ICP * 1e-9
    # one point 5 % of the 1 ns charge off the line; the fit takes a little of it
    assert pm.inl_pct(phases, bent) == pytest.approx(5 * 20 / 21, rel=0.02)


def test_zero_gain_ratio_sees_a_dead_zone_and_a_steep_zero():
    phases = np.concatenate((np.linspace(-1e-9, 1e-9, 21), [-50e-12, -25e-12, 25e-12, 50e-12]))
    order = np.argsort(phases)
    phases = phases[order]
    linear = ICP * phases
    assert pm.zero_gain_ratio(phases, linear) == pytest.approx(1.0)
    dead = np.sign(phases) * ICP * np.maximum(np.abs(phases) - 40e-12, 0)
    assert pm.zero_gain_ratio(phases, dead) < 0.5
    steep = linear + np.clip(phases, -50e-12, 50e-12) * ICP
    assert pm.zero_gain_ratio(phases, steep) == pytest.approx(2.0, rel=0.1)


def test_inversions_count_only_falls_beyond_the_share():
    phases = np.linspace(-9e-9, 9e-9, 19)
    charges = ICP * phases
    full = ICP * T
    assert pm.inversions(phases, charges, full) == 0
    folded = charges.copy()
    folded[-2:] -= 0.5 * full
    assert pm.inversions(phases, folded, full) == 1
    # a flat top is no inversion, nor is a fall of 1 % of full scale
    assert pm.inversions(phases, np.minimum(charges, 5e-9 * ICP), full) == 0
    small = charges.copy()
    small[-1] = small[-2] - 0.01 * full
    assert pm.inversions(phases, small, full) == 0
    # the mirror image: falling charge everywhere counts every step
    assert pm.inversions(phases, -charges, full) == len(phases) - 1


def test_frequency_detect_takes_the_worse_in_either_order():
    assert pm.frequency_detect(-0.5 * ICP, 0.3 * ICP, ICP) == pytest.approx(0.3)
    assert pm.frequency_detect(-0.3 * ICP, 0.5 * ICP, ICP) == pytest.approx(0.3)
    # a pump that pushes the wrong way for the fast divider is negative
    assert pm.frequency_detect(0.2 * ICP, 0.5 * ICP, ICP) == pytest.approx(-0.2)


def test_tone_amplitude_and_spur():
    time = np.linspace(0, 200e-9, 200001)
    value = 0.6 + 1e-3 * np.sin(2 * np.pi * 100e6 * time) + 5e3 * time
    assert pm.tone_amplitude(time, value, 100e6, 50e-9, 10) == pytest.approx(1e-3, rel=1e-3)
    # half the frequency gives nothing from this tone
    assert pm.tone_amplitude(time, value, 50e6, 40e-9, 5) < 2e-5
    # 1 mV at 200 MHz/V on 100 MHz: 20 log10(0.2e6 / 2e8) = -60 dBc
    assert pm.spur_dbc(1e-3, 200e6, 100e6) == pytest.approx(-60.0)
    assert pm.spur_dbc(2e-3, 200e6, 100e6) == pytest.approx(-60.0 + 20 * np.log10(2))


def test_overlap_of_two_pulses():
    time = np.linspace(0, 10e-9, 10001)
    up = np.where((time >= 1e-9) & (time < 3e-9), 1.2, 0.0)
    dn = np.where((time >= 2.7e-9) & (time < 3e-9), 1.2, 0.0)
    assert pm.overlap(time, up, dn, 0.6, 0, 10e-9) == pytest.approx(0.3e-9, abs=2e-12)
    assert pm.overlap(time, dn, up, 0.6, 0, 10e-9) == pytest.approx(0.3e-9, abs=2e-12)


def test_bad_inputs_raise():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError):
        pm.window_charge(time, np.zeros(10), 0, 1e-9)
    with pytest.raises(MeasureError):
        pm.window_charge(time, np.zeros(11), 0, 2e-9)
    with pytest.raises(MeasureError):
        pm.window_charge(time[::-1], np.zeros(11), 0, 1e-9)
    with pytest.raises(MeasureError):
        pm.window_charge(time, np.full(11, np.nan), 0, 1e-9)
    with pytest.raises(MeasureError):
        pm.inl_pct([0, 1e-10, 2e-10], [0, 1, 2])
    with pytest.raises(MeasureError):
        pm.inversions([0, 2e-9, 1e-9], [0, 1, 2], 1.0)
    with pytest.raises(MeasureError):
        pm.frequency_detect(-1e-6, 1e-6, 0.0)
    with pytest.raises(MeasureError):
        pm.spur_dbc(0.0, 200e6, 100e6)
    with pytest.raises(MeasureError):
        pm.cycle_charges(time, np.zeros(11), [0.5e-9], [0, 0], 10e-9)


def test_mean_cycle_charge_at_zero_error_sees_the_mismatch_and_its_sign():
    phases = np.zeros(6)
    time, current, ref = pump_current(phases, up=1.02 * ICP)
    # 2 % of 30 uA over the 300 ps both sources run: +0.18 fC a cycle
    assert pm.mean_cycle_charge(time, current, ref[2:5], T) == pytest.approx(0.02 * ICP * 0.3e-9, rel=3e-2)
    time, current, ref = pump_current(phases, dn=1.02 * ICP)
    assert pm.mean_cycle_charge(time, current, ref[2:5], T) == pytest.approx(-0.02 * ICP * 0.3e-9, rel=3e-2)


def test_mean_difference_of_two_levels():
    time = np.linspace(0, 10e-9, 1001)
    dump = np.full_like(time, 0.845)
    po = np.where(time < 5e-9, 0.850, 0.840)
    # -5 mV for the first half and +5 mV for the second
    # the step is a straight line over one 10 ps sample, 1 % of a half
    assert pm.mean_difference(time, dump, po, 0, 5e-9) == pytest.approx(-5e-3, rel=1e-2)
    assert pm.mean_difference(time, dump, po, 5e-9, 10e-9) == pytest.approx(5e-3, rel=1e-2)
    assert pm.mean_difference(time, dump, po, 0, 10e-9) == pytest.approx(0.0, abs=1e-5)
    assert pm.mean_difference(time, po, dump, 2.5e-9, 5e-9) == pytest.approx(5e-3, rel=1e-2)


def test_spread_over_the_window_in_any_order():
    assert pm.spread([0.77e-15, 0.87e-15, 0.67e-15]) == pytest.approx(0.2e-15)
    assert pm.spread([0.67e-15, 0.87e-15, 0.77e-15]) == pytest.approx(0.2e-15)
    # charges of both signs add
    assert pm.spread([1.07e-15, 1.01e-15, -0.48e-15]) == pytest.approx(1.55e-15)
    assert pm.spread([-0.48e-15, 1.01e-15, 1.07e-15]) == pytest.approx(1.55e-15)


def test_worst_magnitude_keeps_the_larger_of_either_sign():
    assert pm.worst_magnitude([10.8e-3, -3.4e-3, -22.2e-3]) == pytest.approx(22.2e-3)
    assert pm.worst_magnitude([-22.2e-3, -3.4e-3, 10.8e-3]) == pytest.approx(22.2e-3)
    assert pm.worst_magnitude([3.3e-3, -5.6e-3, 4.9e-3]) == pytest.approx(5.6e-3)
    assert pm.worst_magnitude([4.9e-3, 5.6e-3, -3.3e-3]) == pytest.approx(5.6e-3)


def test_window_figures_refuse_missing_or_garbled_input():
    with pytest.raises(MeasureError):
        pm.spread([0.5e-15])
    with pytest.raises(MeasureError):
        pm.spread([0.5e-15, np.nan, 0.2e-15])
    with pytest.raises(MeasureError):
        pm.worst_magnitude([])
    with pytest.raises(MeasureError):
        pm.worst_magnitude([1e-3, np.inf])
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(MeasureError):
        pm.mean_difference(time, np.zeros(101), np.zeros(100), 0, 5e-9)
    with pytest.raises(MeasureError):
        pm.mean_difference(time, np.zeros(101), np.zeros(101), 5e-9, 20e-9)
    with pytest.raises(MeasureError):
        pm.mean_cycle_charge(time, np.zeros(101), [], T)
