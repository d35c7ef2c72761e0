import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import model_measure as mm  # noqa: E402
from measure import MeasureError  # noqa: E402

POINTS = np.array([0.35, 0.45, 0.55, 0.65, 0.75, 0.85])


def parabola(vctrl, centre=2.8e9, gain=200e6, bend=-60e6, vmid=0.6):
    return centre + gain * (vctrl - vmid) + bend * (vctrl - vmid) ** 2


# tuning curves and lock points

def test_lock_point_on_a_parabola():
    # f = 2.8 GHz + 200 MHz/V (v - 0.6) - 60 MHz/V^2 (v - 0.6)^2 reaches 2.81 GHz at v - 0.6 = 0.05030
    vctrl, kvco = mm.lock_point(POINTS, parabola(POINTS), 2.81e9)
    offset = (200e6 - np.sqrt(200e6 ** 2 - 4 * 60e6 * 10e6)) / (2 * 60e6)
    assert vctrl == pytest.approx(0.6 + offset, abs=1e-7)
    assert kvco == pytest.approx(200e6 - 2 * 60e6 * offset, rel=1e-6)


def test_lock_point_takes_points_in_any_order():
    order = np.array([3, 0, 5, 1, 4, 2])
    assert mm.lock_point(POINTS[order], parabola(POINTS)[order], 2.75e9) == \
        pytest.approx(mm.lock_point(POINTS, parabola(POINTS), 2.75e9))


def test_curve_at_vmid():
    assert mm.curve_at(POINTS, parabola(POINTS), 0.6) == pytest.approx(2.8e9, rel=1e-9)


@pytest.mark.parametrize("target", [2.5e9, 3.0e9])
def test_lock_point_outside_the_band_raises(target):
    with pytest.raises(MeasureError):
        mm.lock_point(POINTS, parabola(POINTS), target)


def test_falling_curve_raises():
    with pytest.raises(MeasureError):
        mm.lock_point(POINTS, parabola(POINTS, gain=-200e6), 2.8e9)


@pytest.mark.parametrize("freq", [
    parabola(POINTS[:2]),
    np.array([2.7e9, np.nan, 2.75e9, 2.8e9, 2.85e9, 2.9e9]),
    np.array([2.7e9, 2.72e9, 2.75e9, 2.8e9, 2.85e9]),
])
def test_garbled_curve_raises(freq):
    with pytest.raises(MeasureError):
        mm.lock_point(POINTS[:len(freq)] if len(freq) == 2 else POINTS, freq, 2.8e9)


def bands(at_mid):
    return {band: (POINTS, parabola(POINTS, centre=centre)) for band, centre in at_mid.items()}


def test_band_search_aims_below_the_target():
    # 2.7965 GHz lies nearer the spread's centre (2.793 GHz) than 2.800 GHz does
    band, at_mid = mm.pick_band(bands({3: 2.800e9, 4: 2.7965e9, 5: 2.770e9}), 0.6, 2.80e9)
    assert band == 4
    assert at_mid[3] == pytest.approx(2.8e9)
    band, _ = mm.pick_band(bands({5: 2.770e9, 4: 2.7965e9, 3: 2.800e9}), 0.6, 2.80e9)
    assert band == 4
    band, _ = mm.pick_band(bands({3: 2.7955e9, 4: 2.7895e9}), 0.6, 2.80e9)
    assert band == 3


def test_band_search_without_curves_raises():
    with pytest.raises(MeasureError):
        mm.pick_band({}, 0.6, 2.8e9)


# control input

def varactor_current(time, control, fast=0.5e-12, slices=0.8e-12, coupling=3.2e-12, resistor=8e3, leakage=-5e-9):
    """Current into a capacitance beside a varactor whose gate hangs on a resistor, the gate's other
    side coupled to ground, solved exactly over each step of constant slope."""
    tau = resistor * (slices + coupling)
    slopes = np.diff(control) / np.diff(time)
    gate = 0.0
    current = [leakage]
    for step, slope in zip(np.diff(time), slopes):
        # slices * (slope - dgate) = coupling * dgate + gate / resistor
        settled = resistor * slices * slope
        gate = settled + (gate - settled) * np.exp(-step / tau)
        dgate = (slices * slope - gate / resistor) / (slices + coupling)
        current.append(fast * slope + slices * (slope - dgate) + leakage)
    return np.array(current)


def ramp(time, at=30e-9, segment=60e-9, span=20e-3):
    return np.interp(time, [0, at, at + segment, at + 2 * segment], [0, 0, span, 0])


def test_control_input_sees_the_full_capacitance():
    time = np.arange(0, 150e-9, 0.05e-9)
    current = varactor_current(time, ramp(time))
    slope = 20e-3 / 60e-9
    capacitance, leakage, tau = mm.control_input(time[200:], current[200:], [30e-9, 90e-9], [slope, -slope])
    assert capacitance == pytest.approx(1.3e-12, rel=0.01)
    assert leakage == pytest.approx(-5e-9, abs=0.5e-9)
    # the gate's time constant: 8 kOhm across 4 pF
    assert tau == pytest.approx(32e-9, rel=0.05)


def test_control_input_with_a_drift():
    time = np.arange(0, 150e-9, 0.05e-9)
    drift = 20e-9 * time / 150e-9 + 30e-9 * np.exp(-time / 32e-9)
    current = varactor_current(time, ramp(time), fast=1.0e-12) + drift
    slope = 20e-3 / 60e-9
    capacitance, _, _ = mm.control_input(time[200:], current[200:], [30e-9, 90e-9], [slope, -slope])
    assert capacitance == pytest.approx(1.8e-12, rel=0.01)


def test_control_input_garbled_raises():
    time = np.arange(0, 150e-9, 0.1e-9)
    current = varactor_current(time, ramp(time))
    with pytest.raises(MeasureError):
        mm.control_input(time, current[:-1], [30e-9, 90e-9], [1, -1])
    current[50] = np.nan
    with pytest.raises(MeasureError):
        mm.control_input(time, current, [30e-9, 90e-9], [1, -1])
    with pytest.raises(MeasureError):
        mm.control_input(time, np.zeros_like(time), [30e-9, 200e-9], [1, -1])


def test_period_means_remove_the_ripple():
    time = np.arange(0, 20e-9, 1e-12)
    tank = 0.5 * np.sin(2 * np.pi * 2.8e9 * time)
    current = 1e-6 + 50e-6 * np.sin(2 * np.pi * 5.6e9 * time + 0.3)
    middles, means = mm.period_means(time, current, tank, 1e-9)
    assert np.allclose(means, 1e-6, atol=2e-8)
    assert np.diff(middles) == pytest.approx(np.full(len(middles) - 1, 1 / 2.8e9), rel=1e-3)


def test_period_means_without_tank_raise():
    time = np.arange(0, 20e-9, 1e-12)
    with pytest.raises(MeasureError):
        mm.period_means(time, np.ones_like(time), np.ones_like(time))


# loop filter

def filter_admittance(freq, r1=20.7e3, c1=56e-12, c2=1.0e-12):
    omega = 2j * np.pi * freq
    return omega * c2 + 1 / (r1 + 1 / (omega * c1))


def test_filter_parts_known_answer():
    freq = np.geomspace(1e4, 3e8, 90)
    r1, c1, c2 = mm.filter_parts(freq, filter_admittance(freq))
    assert r1 == pytest.approx(20.7e3, rel=1e-3)
    assert c1 == pytest.approx(56e-12, rel=1e-3)
    assert c2 == pytest.approx(1.0e-12, rel=1e-3)


def test_filter_parts_follow_a_wrong_part():
    freq = np.geomspace(1e4, 3e8, 90)
    r1, c1, c2 = mm.filter_parts(freq, filter_admittance(freq, r1=10e3, c2=2e-12))
    assert (r1, c1, c2) == pytest.approx((10e3, 56e-12, 2e-12), rel=1e-3)


def test_filter_parts_reject_another_network():
    freq = np.geomspace(1e4, 3e8, 90)
    # a resistor alone is no R1 C1 C2 filter
    with pytest.raises(MeasureError):
        mm.filter_parts(freq, np.full(len(freq), 1e-4 + 0j))


def test_filter_parts_garbled_raise():
    freq = np.geomspace(1e4, 3e8, 90)
    admittance = filter_admittance(freq)
    with pytest.raises(MeasureError):
        mm.filter_parts(freq[:-1], admittance)
    admittance[3] = np.nan
    with pytest.raises(MeasureError):
        mm.filter_parts(freq, admittance)


# pump

KEYS = [("up", 0.35, 16), ("dn", 0.35, 16), ("up", 0.6, 15)]
LOG = """Circuit: pump
pump_point up 0.3500 16 3.1e-05
pump_reference 0.41
pump_point dn 0.3500 16 -2.9e-05
pump_point up 0.6000 15 3.05e-05
"""


def test_pump_points_parse():
    points = mm.pump_points(LOG, KEYS)
    assert points[("up", 0.35, 16)] == pytest.approx(31e-6)
    assert points[("dn", 0.35, 16)] == pytest.approx(-29e-6)


@pytest.mark.parametrize("log", [
    LOG.replace("pump_point up 0.6000 15 3.05e-05\n", ""),
    LOG.replace("3.05e-05", "nan"),
    LOG.replace("3.05e-05", "3.05e-05x"),
    LOG + "pump_point dn 0.3500 16 -2.9e-05\n",
])
def test_pump_points_missing_or_garbled_raise(log):
    with pytest.raises(MeasureError):
        mm.pump_points(log, KEYS)


def test_trim_step():
    assert mm.trim_step_pct(29.5e-6, 30e-6, 30.5e-6) == pytest.approx(100 * 0.5 / 30)
    with pytest.raises(MeasureError):
        mm.trim_step_pct(30.5e-6, 30e-6, 29.5e-6)
    with pytest.raises(MeasureError):
        mm.trim_step_pct(29.5e-6, float("nan"), 30.5e-6)


# divider headroom

TOP = 3.0e9


def test_headroom_in_both_orders():
    ladder = [(3.3e9, True), (3.45e9, True), (3.6e9, False), (3.5e9, False)]
    assert mm.headroom_pct(ladder, TOP) == pytest.approx(15.0)
    assert mm.headroom_pct(ladder[::-1], TOP) == pytest.approx(15.0)


def test_headroom_ignores_a_pass_above_a_failure():
    ladder = [(3.3e9, True), (3.5e9, False), (3.6e9, True)]
    assert mm.highest_dividing(ladder) == 3.3e9
    assert mm.highest_dividing(ladder[::-1]) == 3.3e9


def test_headroom_without_a_pass_raises():
    with pytest.raises(MeasureError):
        mm.headroom_pct([(3.3e9, False), (3.6e9, False)], TOP)
    with pytest.raises(MeasureError):
        mm.headroom_pct([], TOP)
    with pytest.raises(MeasureError):
        mm.headroom_pct([(3.3e9, True), (3.3e9, False)], TOP)


def test_ladder_brackets_the_limit():
    limit = 3.0e9 * 1.163
    ladder = []
    rounds = 0
    while headrooms := mm.next_ladder(ladder, TOP):
        ladder += [(TOP * (1 + h / 100), TOP * (1 + h / 100) <= limit) for h in headrooms]
        rounds += 1
    assert rounds == 2
    assert mm.headroom_pct(ladder, TOP) == pytest.approx(16.0)
    # upwards without a failure, downwards without a pass
    assert mm.next_ladder([(TOP * 1.18, True), (TOP * 1.1, True)], TOP) == pytest.approx([24, 30, 36])
    assert mm.next_ladder([(TOP * 1.1, False), (TOP * 1.18, False)], TOP) == pytest.approx([4, -2, -8])
    assert mm.next_ladder([(TOP * 1.16, True), (TOP * 1.17, False)], TOP) == []


def test_ladder_of_two_first_rungs():
    first = (14.0, 18.0)
    assert mm.next_ladder([], TOP, first=first, resolution=4.0) == pytest.approx([14, 18])
    # a chain that divides to 16 %: the first round resolves it to 14 %
    assert mm.next_ladder([(TOP * 1.14, True), (TOP * 1.18, False)], TOP, first=first, resolution=4.0) == []
    assert mm.next_ladder([(TOP * 1.18, False), (TOP * 1.14, True)], TOP, first=first, resolution=4.0) == []
    # a chain that divides to 11 %: down from 14, then the bracket is cut
    ladder = [(TOP * 1.14, False), (TOP * 1.18, False)]
    assert mm.next_ladder(ladder, TOP, first=first, resolution=4.0) == pytest.approx([8, 2, -4])
    ladder += [(TOP * 1.08, True), (TOP * 1.02, True), (TOP * 0.96, True)]
    assert mm.next_ladder(ladder, TOP, first=first, resolution=4.0) == pytest.approx([9.5, 11, 12.5])
    ladder += [(TOP * 1.095, True), (TOP * 1.11, True), (TOP * 1.125, False)]
    assert mm.next_ladder(ladder, TOP, first=first, resolution=4.0) == []
    assert mm.headroom_pct(ladder, TOP) == pytest.approx(11.0)


def test_ladder_stops_at_a_bracket_of_the_resolution():
    # 14 and 18 % at any top are a bracket of 4 %, though the rounding may read it a hair wider
    for top in (2.9317e9, 3.0398e9, 3.1445e9, 3.0e9):
        assert mm.next_ladder([(top * 1.14, True), (top * 1.18, False)], top, resolution=4.0) == []
        assert mm.next_ladder([(top * 1.14, True), (top * 1.185, False)], top, resolution=4.0) != []
