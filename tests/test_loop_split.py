import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import loop_measure  # noqa: E402
from measure import MeasureError  # noqa: E402

VCO_HZ = 2.825e9
C1, C2 = 56e-12, 3.4e-12


def tank_and_filter(step_at, c1_change, vctrl_change, ripple=16e-3, phase=0.7):
    """A tank sine, and vctrl and C1 plate waveforms whose mean levels move by the given amounts.

    vctrl carries a 2f ripple of `ripple` volts peak (about 32 mV peak to peak, as on the tank)."""
    time = np.arange(0.0, 140e-9, 5e-12)
    tank = 0.4 * np.sin(2 * np.pi * VCO_HZ * time)
    settle = 1 - np.exp(-np.clip(time - step_at, 0, None) / 20e-9)
    vc1 = 0.6 + c1_change * settle
    vctrl = 0.6 + vctrl_change * settle + ripple * np.cos(2 * np.pi * 2 * VCO_HZ * time + phase)
    return time, tank, vctrl, vc1


def test_pump_charge_under_ripple():
    # 66 fC: 60 fC into C1 and 6 fC into vctrl's capacitance, with 1 fC taken by leakage over 100 ns
    c1_change, vctrl_change, leakage = 60e-15 / C1, 6e-15 / C2, 10e-9
    time, tank, vctrl, vc1 = tank_and_filter(20e-9, c1_change, vctrl_change - leakage * 100e-9 / C2)
    rises = loop_measure.rising_edges(time, tank, 0.0)
    charge = loop_measure.pump_charge(time, vctrl, vc1, rises, 15e-9, 115e-9, C1, C2, leakage)
    assert charge == pytest.approx(66e-15, abs=1.5e-15)


def test_pump_charge_sign_follows_the_filter():
    time, tank, vctrl, vc1 = tank_and_filter(20e-9, -60e-15 / C1, -6e-15 / C2)
    rises = loop_measure.rising_edges(time, tank, 0.0)
    charge = loop_measure.pump_charge(time, vctrl, vc1, rises, 15e-9, 115e-9, C1, C2)
    assert charge == pytest.approx(-66e-15, abs=1.5e-15)


def test_ripple_alone_reads_no_charge():
    # single points on the ripple would read up to 2 x 16 mV x 3.4 pF, about 109 fC
    time, tank, vctrl, vc1 = tank_and_filter(20e-9, 0.0, 0.0)
    rises = loop_measure.rising_edges(time, tank, 0.0)
    for start in (10e-9, 10.05e-9, 10.1e-9):
        charge = loop_measure.pump_charge(time, vctrl, vc1, rises, start, start + 100e-9, C1, C2)
        assert abs(charge) < 1e-15


def test_pump_charge_window_outside_the_run_raises():
    time, tank, vctrl, vc1 = tank_and_filter(20e-9, 0.0, 0.0)
    rises = loop_measure.rising_edges(time, tank, 0.0)
    with pytest.raises(MeasureError):
        loop_measure.pump_charge(time, vctrl, vc1, rises, 50e-9, 150e-9, C1, C2)


def test_window_frequency_and_whole_periods():
    time = np.arange(0.0, 60e-9, 5e-12)
    tank = np.sin(2 * np.pi * VCO_HZ * time)
    assert loop_measure.window_frequency(time, tank, 10e-9, 50e-9) == pytest.approx(VCO_HZ, rel=1e-6)
    start, stop = loop_measure.whole_periods(loop_measure.rising_edges(time, tank, 0.0), 10e-9, 50e-9)
    assert (stop - start) * VCO_HZ == pytest.approx(round((stop - start) * VCO_HZ), abs=1e-4)
    with pytest.raises(MeasureError):
        loop_measure.window_frequency(time, tank, 10e-9, 11e-9)


def test_period_mean_and_swing():
    time = np.arange(0.0, 20e-9, 1e-12)
    value = 0.5 + 0.2 * np.sin(2 * np.pi * 1e9 * time)
    assert loop_measure.period_mean(time, value, 2e-9, 12e-9) == pytest.approx(0.5, abs=1e-6)
    assert loop_measure.swing(time, value, 2e-9, 12e-9) == pytest.approx(0.2, rel=1e-4)
    with pytest.raises(MeasureError):
        loop_measure.period_mean(time, value, 12e-9, 30e-9)


def test_period_charge_less_its_baseline():
    time = np.arange(0.0, 50e-9, 10e-12)
    current = np.where(time > 10e-9, 2e-9 + 1e-6 * np.exp(-(time - 10e-9) / 2e-9), 2e-9)
    assert loop_measure.period_charge(time, current, 5e-9, 45e-9, 2e-9) == pytest.approx(2e-15, rel=5e-3, abs=0)


def test_chain_delay_traces_each_stage():
    tank = np.arange(0.0, 50e-9, 1 / VCO_HZ)
    # first stage fires on every second tank edge, the last on every eighth of those
    first = tank[::2] + 60e-12
    second = first[::4] + 200e-12
    last = second[::3] + 150e-12
    delay = loop_measure.chain_delay([tank, first, second, last], 10e-9, 50e-9)
    assert delay == pytest.approx(410e-12, abs=1e-15)


def test_chain_delay_spread_and_missing_stage_raise():
    tank = np.arange(0.0, 50e-9, 1 / VCO_HZ)
    last = tank[::20] + 100e-12 + np.linspace(0, 60e-12, len(tank[::20]))
    with pytest.raises(MeasureError):
        loop_measure.chain_delay([tank, last], 0.0, 50e-9)
    with pytest.raises(MeasureError):
        loop_measure.chain_delay([tank + 10e-9, tank[::20] + 100e-12], 0.0, 50e-9)


def test_period_cycles_and_count_window():
    lengths = [28, 28, 29, 28, 27, 28, 29, 28]
    edges = np.concatenate([[5e-9], 5e-9 + np.cumsum(lengths) / VCO_HZ])
    assert list(loop_measure.period_cycles(edges, VCO_HZ)) == lengths
    with pytest.raises(MeasureError):
        loop_measure.period_cycles(edges + np.arange(len(edges)) * 0.4 / VCO_HZ, VCO_HZ)
    fb = 1e-9 + 10e-9 * np.arange(14)
    assert loop_measure.count_in_window(fb, 15e-9, 115e-9, 10) == 0
    assert loop_measure.count_in_window(np.delete(fb, 5), 15e-9, 115e-9, 10) == -1
    with pytest.raises(MeasureError):
        loop_measure.count_in_window(fb[:6], 15e-9, 115e-9, 10)


def test_settle_time():
    period = 10e-9
    # 300 ppm fast periods until edge 39: a window holding three of them reads 56 ppm, two 38 ppm
    fast = period / (1 + 300e-6)
    edges = np.concatenate([fast * np.arange(40), fast * 39 + period * np.arange(1, 101)])
    assert loop_measure.settle_time(edges, period) == pytest.approx(edges[52], abs=1e-15)
    with pytest.raises(MeasureError):
        loop_measure.settle_time(fast * np.arange(100), period)


def test_pattern_position_repeats_every_eight_clocks():
    assert [loop_measure.pattern_position(clocks, 28.25) for clocks in (1, 5, 8, 9, 13, 300)] == [1, 5, 8, 1, 5, 4]
    with pytest.raises(MeasureError):
        loop_measure.pattern_position(0, 28.25)


def test_modulator_states_average_the_word():
    states = loop_measure.modulator_states(28.25, 8)
    assert states[8] == states[0]
    # carries of the first accumulator over one pattern: a quarter of the clocks
    firsts = [state[0] for state in states]
    assert sum(1 for a, b in zip(firsts, firsts[1:]) if b < a) == 2


def test_tuning_curve_fit_and_root():
    controls = np.array([0.35, 0.45, 0.55, 0.65, 0.75, 0.85])

    def truth(v):
        return 2.8e9 + 200e6 * (v - 0.6) - 80e6 * (v - 0.6) ** 2 + 30e6 * (v - 0.6) ** 3

    curve = loop_measure.TuningCurve(controls, truth(controls))
    assert curve.residual_ppm() < 1e-6
    assert curve.gain(0.6) == pytest.approx(200e6, rel=1e-6)
    assert curve.control_for(truth(0.62), 0.6) == pytest.approx(0.62, abs=1e-9)
    for control in (0.4, 0.7):
        value = eval(curve.expression("control"), {"control": control})
        assert value == pytest.approx(truth(control), rel=1e-9)
    with pytest.raises(MeasureError):
        curve.control_for(3.5e9, 0.6)
    with pytest.raises(MeasureError):
        loop_measure.TuningCurve(controls, truth(controls)[::-1])


@pytest.mark.parametrize("sign", [1, -1])
def test_settled_value_of_a_decay(sign):
    readings = [10 + sign * 3 * 0.6 ** k for k in range(3)]
    assert loop_measure.settled_value(readings) == pytest.approx(10, abs=1e-12)


def test_settled_value_takes_the_last_reading_when_not_decaying():
    assert loop_measure.settled_value([1.0, 2.0, 3.5]) == 3.5
    assert loop_measure.settled_value([1.0, 2.0, 1.5]) == 1.5
    assert loop_measure.settled_value([1.0, 1.0, 1.0]) == 1.0


def test_settled_value_takes_the_last_reading_above_the_largest_share():
    readings = [10 + 3 * 0.9 ** k for k in range(3)]
    assert loop_measure.settled_value(readings, most_ratio=0.85) == readings[-1]
    assert loop_measure.settled_value(readings, most_ratio=0.95) == pytest.approx(10, abs=1e-9)


def test_anchored_curve_passes_through_its_anchors():
    controls = np.array([0.35, 0.45, 0.53, 0.55, 0.56, 0.65, 0.75, 0.85])

    def truth(control):
        return 2.8e9 + 215e6 * (control - 0.6) + 0.3e6 * np.sin(np.asarray(control) * 20)

    freqs = truth(controls)
    plain = loop_measure.TuningCurve(controls, freqs)
    for anchors in ([2, 4], [4, 2]):
        curve = loop_measure.TuningCurve(controls, freqs, anchors)
        assert curve.frequency(controls[[2, 4]]) == pytest.approx(freqs[[2, 4]], rel=1e-12)
        value = eval(curve.expression("control"), {"control": 0.545})
        assert value == pytest.approx(curve.frequency(0.545), rel=1e-12)
        root = curve.control_for(float(truth(0.545)), 0.6)
        assert abs(root - 0.545) < abs(plain.control_for(float(truth(0.545)), 0.6) - 0.545)
        assert abs(root - 0.545) < 1e-4
        assert abs(plain.control_for(float(truth(0.545)), 0.6) - 0.545) > 4e-4
    with pytest.raises(MeasureError):
        loop_measure.TuningCurve(controls, freqs, [3, 3])


def test_line_through_two_local_points():
    # 2.80 GHz at 0.585 V and 2.8064 GHz at 0.615 V: 213.3 MHz/V
    controls, freqs = [0.585, 0.615], [2.8e9, 2.8064e9]
    line = loop_measure.TuningCurve(controls, freqs, degree=1)
    assert line.frequency(controls) == pytest.approx(freqs, rel=1e-12)
    assert line.gain(0.6) == pytest.approx(6.4e6 / 0.03, rel=1e-9)
    # 2.803 GHz lies 3/6.4 of the way from the first point
    assert line.control_for(2.803e9, 0.6) == pytest.approx(0.585 + 0.03 * 3 / 6.4, abs=1e-9)
    assert eval(line.expression("control"), {"control": 0.6}) == pytest.approx(line.frequency(0.6), rel=1e-12)
    # the span is the two points': a target beyond them is not met there, but the line reaches it
    with pytest.raises(MeasureError):
        line.control_for(2.81e9, 0.6)
    # 6.4 MHz above the second point is another 30 mV on, and as far below the first 30 mV back
    assert line.control_for(2.8128e9, 0.6, within=False) == pytest.approx(0.645, abs=1e-9)
    assert line.control_for(2.7936e9, 0.6, within=False) == pytest.approx(0.555, abs=1e-9)


def test_line_needs_two_rising_points_and_a_known_degree():
    with pytest.raises(MeasureError):
        loop_measure.TuningCurve([0.6], [2.8e9], degree=1)
    with pytest.raises(MeasureError):
        loop_measure.TuningCurve([0.585, 0.615], [2.8064e9, 2.8e9], degree=1)
    with pytest.raises(MeasureError):
        loop_measure.TuningCurve([0.615, 0.585], [2.8e9, 2.8064e9], degree=1)
    with pytest.raises(MeasureError):
        loop_measure.TuningCurve([0.585, 0.615], [2.8e9, 2.8064e9], degree=2)
    with pytest.raises(MeasureError):
        loop_measure.TuningCurve([0.585, 0.615], [2.8e9, 2.8032e9, 2.8064e9], degree=1)
    # a cubic still takes five points
    with pytest.raises(MeasureError):
        loop_measure.TuningCurve([0.4, 0.5, 0.6, 0.7], [2.77e9, 2.79e9, 2.8e9, 2.82e9])
