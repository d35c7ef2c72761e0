import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import vco_measure as vm  # noqa: E402
from measure import MeasureError  # noqa: E402

VMID = 0.6
POINTS = [0.35, 0.45, 0.55, 0.65, 0.75, 0.85]


def tank(freq, amplitude=0.25, length=5e-9, common=None, step=1e-12):
    time = np.arange(0, length, step)
    swing = amplitude * np.sin(2 * np.pi * freq * time)
    middle = 1.2 if common is None else common(time)
    return time, middle + swing, middle - swing


def linear_bands(top, step, gain, count=16, points=POINTS, order=-1):
    """Bands f = top + order * band * step + gain * (v - vmid), as (band, vctrl, f) rows."""
    return [(band, vctrl, top + order * band * step + gain * (vctrl - VMID))
            for band in range(count) for vctrl in points]


# tank waveforms

def test_frequency_known_answer():
    time, tankp, tankn = tank(2.8e9)
    assert vm.tank_frequency(time, tankp, tankn, 1e-9) == pytest.approx(2.8e9, rel=1e-4)
    time, tankp, tankn = tank(1.4e9)
    assert vm.tank_frequency(time, tankp, tankn, 1e-9) == pytest.approx(1.4e9, rel=1e-4)


def test_frequency_is_differential():
    # a large common-mode swing at twice the tank frequency must not add crossings
    time, tankp, tankn = tank(2.8e9, amplitude=0.05, common=lambda t: 1.2 + 0.3 * np.sin(2 * np.pi * 5.6e9 * t))
    assert vm.tank_frequency(time, tankp, tankn, 1e-9) == pytest.approx(2.8e9, rel=1e-4)
    # swapped sides give the same frequency
    assert vm.tank_frequency(time, tankn, tankp, 1e-9) == pytest.approx(2.8e9, rel=1e-4)


def test_frequency_needs_cycles():
    time, tankp, tankn = tank(2.8e9, length=1.2e-9)
    with pytest.raises(MeasureError):
        vm.tank_frequency(time, tankp, tankn, 0.0)
    flat = np.full_like(time, 1.2)
    with pytest.raises(MeasureError):
        vm.tank_frequency(time, flat, flat, 0.0)
    with pytest.raises(MeasureError):
        vm.tank_frequency(time, tankp, tankn[:-1], 0.0)


def test_swing_is_half_peak_to_peak():
    time, tankp, tankn = tank(2.8e9, amplitude=0.25)
    assert vm.swing(time, tankp, 1e-9) == pytest.approx(0.25, rel=1e-3)
    with pytest.raises(MeasureError):
        vm.swing(time, tankp, 10e-9)
    bad = tankp.copy()
    bad[-1] = np.nan
    with pytest.raises(MeasureError):
        vm.swing(time, bad, 1e-9)


def test_amplitude_change_sign():
    time, tankp, tankn = tank(2.8e9)
    growing = 1 + 0.2 * time / time[-1]
    change = vm.amplitude_change(time, 1.2 + (tankp - 1.2) * growing, 1.2 + (tankn - 1.2) * growing, 1e-9)
    assert 0.05 < change < 0.15
    change = vm.amplitude_change(time, 1.2 + (tankp - 1.2) / growing, 1.2 + (tankn - 1.2) / growing, 1e-9)
    assert -0.15 < change < -0.05
    assert vm.amplitude_change(time, tankp, tankn, 1e-9) == pytest.approx(0, abs=1e-3)
    with pytest.raises(MeasureError):
        vm.amplitude_change(time, tankp, tankn, 6e-9)


def test_startup_time_known_answer():
    time = np.arange(0, 40e-9, 1e-12)
    envelope = np.minimum(1e-3 * np.exp(time / 2e-9), 0.25)
    swing = envelope * np.sin(2 * np.pi * 2.8e9 * time)
    # the envelope reaches 0.9 * 0.25 at 2 ns * ln(225)
    assert vm.startup_time(time, 1.2 + swing, 1.2 - swing) == pytest.approx(2e-9 * np.log(225), abs=0.2e-9)
    with pytest.raises(MeasureError):
        vm.startup_time(time, np.full_like(time, 1.2), np.full_like(time, 1.2))


def test_cycle_mean_whole_periods():
    time, tankp, tankn = tank(2.8e9)
    # a 2f ripple over a 3 mA mean averages out over whole periods only
    current = 3e-3 + 2e-3 * np.sin(2 * np.pi * 5.6e9 * time + 0.7)
    assert vm.cycle_mean(time, current, tankp, tankn, 1e-9) == pytest.approx(3e-3, rel=1e-3)
    with pytest.raises(MeasureError):
        vm.cycle_mean(time, current, tankp, tankn, 4.9e-9)


def test_ripple_known_answer():
    time, tankp, tankn = tank(2.8e9)
    # 2f ripple of 40 mV peak to peak, and a 15 mV step before the window that must not count
    control = 0.6 + 0.02 * np.sin(2 * np.pi * 5.6e9 * time) + np.where(time < 0.9e-9, 0.015, 0)
    assert vm.ripple(time, control, tankp, tankn, 1e-9) == pytest.approx(0.04, rel=1e-2)
    assert vm.ripple(time, 0.6 + 0.5 * (control - 0.6), tankp, tankn, 1e-9) == pytest.approx(0.02, rel=1e-2)
    assert vm.ripple(time, 2 * 0.6 - control, tankn, tankp, 1e-9) == pytest.approx(0.04, rel=1e-2)


def test_ripple_rejects_bad_input():
    time, tankp, tankn = tank(2.8e9)
    control = 0.6 + 0.02 * np.sin(2 * np.pi * 5.6e9 * time)
    with pytest.raises(MeasureError):
        vm.ripple(time, control[:-1], tankp, tankn, 1e-9)
    with pytest.raises(MeasureError):
        vm.ripple(time, control, tankp, tankn, 4.9e-9)
    flat = np.full_like(time, 1.2)
    with pytest.raises(MeasureError):
        vm.ripple(time, control, flat, flat, 1e-9)
    bad = control.copy()
    bad[3000] = np.nan
    with pytest.raises(MeasureError):
        vm.ripple(time, bad, tankp, tankn, 1e-9)


# tuning table

def test_overlap_known_answer():
    # step 25 MHz, gain 200 MHz/V over 0.5 V: span 100 MHz, overlap 75 MHz, 300 % of a step
    curves = vm.tuning_curves(linear_bands(3.0e9, 25e6, 200e6))
    assert vm.overlaps(curves, VMID) == pytest.approx([300.0] * 15)
    assert vm.coverage(curves) == pytest.approx((3.0e9 - 15 * 25e6 - 50e6, 3.0e9 + 50e6))
    # the same bank with the code order reversed gives the same figures
    curves = vm.tuning_curves(linear_bands(3.0e9 - 15 * 25e6, 25e6, 200e6, order=1))
    assert vm.overlaps(curves, VMID) == pytest.approx([300.0] * 15)


def test_overlap_picks_the_worst_pair_in_either_place():
    for wide in (2, 13):
        rows = linear_bands(3.0e9, 25e6, 200e6)
        # one step of 90 MHz: overlap 10 MHz, 11.1 % of that step
        rows = [(band, vctrl, freq - (65e6 if band > wide else 0)) for band, vctrl, freq in rows]
        result = vm.overlaps(vm.tuning_curves(rows), VMID)
        assert min(result) == pytest.approx(100 * 10 / 90)
        assert result.index(min(result)) == wide


def test_gap_splits_the_band_set():
    for gap_after in (3, 11):
        rows = linear_bands(3.0e9, 25e6, 200e6)
        # a 150 MHz step leaves a 50 MHz gap, so the band set is cut there
        rows = [(band, vctrl, freq - (125e6 if band > gap_after else 0)) for band, vctrl, freq in rows]
        curves = vm.tuning_curves(rows)
        assert min(vm.overlaps(curves, VMID)) == pytest.approx(-100 * 50 / 150)
        low, high = vm.coverage(curves)
        if gap_after == 3:
            # bands 4 to 15 span more than bands 0 to 3
            assert high == pytest.approx(3.0e9 - 4 * 25e6 - 125e6 + 50e6)
            assert low == pytest.approx(3.0e9 - 15 * 25e6 - 125e6 - 50e6)
        else:
            assert high == pytest.approx(3.0e9 + 50e6)
            assert low == pytest.approx(3.0e9 - 11 * 25e6 - 50e6)


def test_band_order_must_be_monotonic():
    rows = linear_bands(3.0e9, 25e6, 200e6)
    rows = [(band, vctrl, freq + (60e6 if band == 7 else 0)) for band, vctrl, freq in rows]
    with pytest.raises(MeasureError):
        vm.overlaps(vm.tuning_curves(rows), VMID)


def test_tuning_table_rejects_garbled_rows():
    rows = linear_bands(3.0e9, 25e6, 200e6)
    with pytest.raises(MeasureError):
        vm.tuning_curves(rows[:6])
    with pytest.raises(MeasureError):
        vm.tuning_curves([row for row in rows if row[0] != 5])
    with pytest.raises(MeasureError):
        vm.tuning_curves(rows[:-1])
    with pytest.raises(MeasureError):
        vm.tuning_curves(rows[:-1] + [(15, 0.85, float("nan"))])
    with pytest.raises(MeasureError):
        vm.tuning_curves(rows[:-1] + [(15, 0.85, -1.0)])


def test_gain():
    # f = f0 + 200 MHz/V (v - vmid) + 400 MHz/V^2 (v - vmid)^2: slope 200 at vmid, 200 +- 120 at the ends
    rows = [(band, vctrl, 3.0e9 - band * 25e6 + 200e6 * (vctrl - VMID) + 400e6 * (vctrl - VMID) ** 2)
            for band in range(4) for vctrl in POINTS]
    curves = vm.tuning_curves(rows)
    assert vm.gain(curves, 1, VMID, 0.05) == pytest.approx(200e6)
    with pytest.raises(MeasureError):
        vm.gain(curves, 1, VMID, 0.3)


# frozen band drift

def test_drift_known_answer_and_sign():
    # -30 ppm/K from 27 to 125 C: the hot run is 2940 ppm low
    cold, hot = 2.8e9, 2.8e9 * (1 - 30e-6 * 98)
    assert vm.drift_ppm_per_k(cold, 27, hot, 125) == pytest.approx(-30.0, rel=1e-9)
    # the same pair from the hot side keeps the sign
    assert vm.drift_ppm_per_k(hot, 125, cold, 27) == pytest.approx(-30.0, rel=0.01)
    assert vm.drift_ppm_per_k(2.8e9, 125, 2.8e9 * (1 + 60e-6 * 152), -27) == pytest.approx(-60.0, rel=1e-9)


def test_worst_drift_either_order():
    assert vm.worst_drift({"273": -31.5, "280": 12.0}) == ("273", -31.5)
    assert vm.worst_drift({"280": 12.0, "273": -31.5}) == ("273", -31.5)
    assert vm.worst_drift({"273": 8.0, "287": -2.0}) == ("273", 8.0)


@pytest.mark.parametrize("values", [(2.8e9, 27, 2.8e9, 27), (0.0, 27, 2.8e9, 125), (2.8e9, 27, float("nan"), 125),
                                    (2.8e9, 27, -2.8e9, 125)])
def test_drift_refuses_unusable_input(values):
    with pytest.raises(MeasureError):
        vm.drift_ppm_per_k(*values)


def test_worst_drift_refuses_nothing():
    with pytest.raises(MeasureError):
        vm.worst_drift({})
