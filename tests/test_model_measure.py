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


# window watch

PERIOD = 10e-9


def watch_run(pulses, steady=2e-12, stop=200e-9, first_edge=25e-9):
    """A clock of six edges from FIRST_EDGE and a current of STEADY plus square pulses (start, width, current)."""
    time = np.arange(0.0, stop + 1e-13, 5e-12)
    current = np.full(time.size, steady)
    for start, width, amount in pulses:
        current[(time >= start) & (time < start + width)] += amount
    clock = np.zeros(time.size)
    for index in (0, 1, 2, 4, 5, 6):
        edge = first_edge + index * PERIOD
        clock[(time >= edge) & (time < edge + PERIOD / 2)] = 1.2
    return time, current, clock


def packets(pulses, slice_s=0.5e-9, **options):
    time, current, clock = watch_run(pulses, **options)
    baseline = (10e-9, options.get("first_edge", 25e-9) - 1e-9)
    return mm.watch_packets(time, current, clock, 0.6, PERIOD, baseline, slice_s)


def test_watch_packets_known_pulses():
    # 2 uA for 1 ns from 1 ns after the first clock, -1 uA for 2 ns four cycles later
    times, charges, net = packets([(26e-9, 1e-9, 2e-6), (66e-9, 2e-9, -1e-6)])
    # the packets count from one period before the first clock edge
    assert charges[(times > 11e-9) & (times < 12e-9)] == pytest.approx([1e-15, 1e-15], rel=1e-3)
    assert np.sum(charges[(times > 51e-9) & (times < 53e-9)]) == pytest.approx(-2e-15, rel=1e-3)
    assert np.sum(np.abs(charges)) == pytest.approx(4e-15, rel=1e-3)
    assert net == pytest.approx(0.0, abs=1e-19)
    assert times.size == 18 * 20
    assert times[0] == pytest.approx(0.25e-9)


def test_watch_packets_twice_the_pulse():
    _, single, _ = packets([(26e-9, 1e-9, 2e-6)])
    _, double, net = packets([(26e-9, 1e-9, 4e-6)])
    assert double == pytest.approx(2 * single, abs=1e-21)
    assert net == pytest.approx(4e-15, rel=1e-3)


def test_watch_packets_follow_the_clock():
    # the same pulse, with the clock a cycle later, comes a cycle earlier after it
    early, charges, _ = packets([(46e-9, 1e-9, 2e-6)])
    late, later, _ = packets([(46e-9, 1e-9, 2e-6)], first_edge=35e-9)
    assert np.sum(early * charges) / np.sum(charges) == pytest.approx(31.5e-9, rel=1e-3)
    assert np.sum(late * later) / np.sum(later) == pytest.approx(21.5e-9, rel=1e-3)


def test_watch_packets_refuse_a_disturbance_that_runs_on():
    with pytest.raises(MeasureError):
        packets([(26e-9, 1e-9, 2e-6), (150e-9, 50e-9, 0.1e-6)])


@pytest.mark.parametrize("garble", ["nan", "no clock", "short", "clock off the period", "baseline late", "slice"])
def test_watch_packets_garbled_raise(garble):
    time, current, clock = watch_run([(26e-9, 1e-9, 2e-6)])
    baseline, slice_s = (10e-9, 24e-9), 0.5e-9
    if garble == "nan":
        current[300] = np.nan
    elif garble == "no clock":
        clock[:] = 0.0
    elif garble == "short":
        time, current, clock = time[:2], current[:2], clock[:2]
    elif garble == "clock off the period":
        clock[(time >= 65e-9) & (time < 68e-9)] = 0.0
    elif garble == "baseline late":
        baseline = (20e-9, 30e-9)
    elif garble == "slice":
        slice_s = 0.3e-9
    with pytest.raises(MeasureError):
        mm.watch_packets(time, current, clock, 0.6, PERIOD, baseline, slice_s)


def ladder_in_rounds(limit, top=TOP, one_at_a_time=False, most=100.0):
    """Headroom and the rungs run for a chain that divides right up to LIMIT (Hz)."""
    ladder = []
    while rounds := mm.next_ladder(ladder, top, first=(14.0, 18.0), resolution=4.0, most=most):
        order, ends_on = mm.round_order(ladder, rounds, top) if one_at_a_time else (rounds, None)
        for rung in order:
            fin = top * (1 + rung / 100)
            ladder.append((fin, fin <= limit))
            if ladder[-1][1] == ends_on:
                break
    return mm.headroom_pct(ladder, top), len(ladder)


@pytest.mark.parametrize("limit_pct", [30.0, 16.0, 13.0, 12.6, 11.2, 9.0, 3.0, -3.0])
def test_rungs_one_at_a_time_give_the_rounds_figure(limit_pct):
    limit = TOP * (1 + limit_pct / 100)
    whole, rungs = ladder_in_rounds(limit)
    single, fewer = ladder_in_rounds(limit, one_at_a_time=True)
    assert single == pytest.approx(whole)
    assert fewer <= rungs


def test_rungs_one_at_a_time_at_a_chain_of_13_percent():
    # 14 % fails, 8 % passes and 12.5 % passes: four rungs fewer than the rounds
    assert ladder_in_rounds(TOP * 1.13) == (pytest.approx(12.5), 8)
    assert ladder_in_rounds(TOP * 1.13, one_at_a_time=True) == (pytest.approx(12.5), 3)


def test_round_order():
    # the first round and a round above every pass go up and end on a failure
    assert mm.round_order([], [18.0, 14.0], TOP) == ([14.0, 18.0], False)
    assert mm.round_order([(TOP * 1.18, True)], [24.0, 30.0, 36.0], TOP) == ([24.0, 30.0, 36.0], False)
    # a round below a failure goes down and ends on a pass, in either order given
    for rungs in ([8.0, 2.0, -4.0], [-4.0, 8.0, 2.0]):
        assert mm.round_order([(TOP * 1.14, False)], rungs, TOP) == ([8.0, 2.0, -4.0], True)
    bracket = [(TOP * 1.08, True), (TOP * 1.14, False)]
    assert mm.round_order(bracket, [9.5, 11.0, 12.5], TOP) == ([12.5, 11.0, 9.5], True)
    with pytest.raises(MeasureError):
        mm.round_order([(TOP * 1.1, True), (TOP * 1.1, False)], [12.0], TOP)


@pytest.mark.parametrize("top", [2.9317e9, 3.0398e9, 3.1445e9, 3.0e9])
def test_ladder_stops_at_its_ceiling(top):
    # a chain that divides right far over the ceiling: every rung passes up to 40 %, which is the
    # figure, and no rung above it is asked for
    asked = []
    ladder = []
    while rounds := mm.next_ladder(ladder, top, first=(14.0, 18.0), resolution=4.0, most=40.0):
        asked += rounds
        ladder += [(top * (1 + rung / 100), True) for rung in rounds]
    assert asked == pytest.approx([14, 18, 24, 30, 36, 40])
    assert mm.headroom_pct(ladder, top) == pytest.approx(40.0)
    # a chain that fails between the ceiling's last two rungs reads the rung under it, one at a
    # time as in rounds
    for one_at_a_time in (False, True):
        assert ladder_in_rounds(top * 1.38, top, one_at_a_time, most=40.0)[0] == pytest.approx(36.0)
        assert ladder_in_rounds(top * 1.60, top, one_at_a_time, most=40.0)[0] == pytest.approx(40.0)
    # the same ladder without a ceiling climbs on
    assert mm.next_ladder([(top * 1.40, True)], top, resolution=4.0) == pytest.approx([46, 52, 58])


def test_ladder_stops_at_its_floor():
    ladder = [(TOP * 0.5, False)]
    assert mm.next_ladder(ladder, TOP, least=-50.0) == []
    assert mm.next_ladder([(TOP * 0.56, False)], TOP, least=-50.0) == pytest.approx([-50.0])


@pytest.mark.parametrize("top", [2.9317e9, 3.0398e9, 3.1445e9])
def test_ladder_with_a_ceiling_of_twice_the_row(top):
    # the bench's ladder: 14 and 18 %, then the ceiling at 20 %, three rungs for a chain that
    # divides right over it
    asked, ladder = [], []
    while rounds := mm.next_ladder(ladder, top, first=(14.0, 18.0), resolution=4.0, most=20.0):
        asked += rounds
        ladder += [(top * (1 + rung / 100), True) for rung in rounds]
    assert asked == pytest.approx([14, 18, 20])
    assert mm.headroom_pct(ladder, top) == pytest.approx(20.0)
    # a chain that fails between 18 and 20 % reads 18 %, and one that fails at 16 % reads 14 %
    for one_at_a_time in (False, True):
        assert ladder_in_rounds(top * 1.19, top, one_at_a_time, most=20.0)[0] == pytest.approx(18.0)
        assert ladder_in_rounds(top * 1.16, top, one_at_a_time, most=20.0)[0] == pytest.approx(14.0)
