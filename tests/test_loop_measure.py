import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import loop_measure  # noqa: E402
from measure import MeasureError  # noqa: E402

PERIOD = 10e-9
EDGE = 50e-12


def pulses(rises, highs, time):
    """A 0/1 waveform with 50 ps edges, whose mid-level crossings are the given rises and rise + high."""
    corners = [0.0]
    levels = [0.0]
    for rise, high in zip(rises, highs):
        corners += [rise - EDGE / 2, rise + EDGE / 2, rise + high - EDGE / 2, rise + high + EDGE / 2]
        levels += [0.0, 1.0, 1.0, 0.0]
    return np.interp(time, corners, levels)


def write_run(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    with open(path, "w") as out:
        out.write(" ".join(names) + "\n")
        np.savetxt(out, rows, fmt="%.12e")


def fb_edges_with_error(ppm_per_window, cycles=16):
    """fb rising edges whose successive windows of `cycles` periods run the given errors fast."""
    edges = [0.0]
    for ppm in ppm_per_window:
        period = PERIOD / (1 + ppm * 1e-6)
        edges += [edges[-1] + period * (k + 1) for k in range(cycles)]
    return np.array(edges)


def test_frequency_error_from_a_waveform_file(tmp_path):
    # fb runs 30 ppm fast, and its high time grows 1 ps a cycle, so its falling edges
    # run about 100 ppm slower than its rising ones
    count = 80
    fb_period = PERIOD / (1 + 30e-6)
    rises = 1e-9 + fb_period * np.arange(count)
    highs = 4e-9 + 1e-12 * np.arange(count)
    ref_rises = 1e-9 + PERIOD * np.arange(count)
    ref_highs = np.full(count, PERIOD / 2)
    # an uneven grid holding every corner, as ngspice writes at breakpoints
    time = np.unique(np.concatenate([np.arange(0.0, rises[-1] + 6e-9, 7e-12),
                                     *[[edge - EDGE / 2, edge + EDGE / 2]
                                       for edge in np.concatenate([rises, rises + highs, ref_rises, ref_rises + ref_highs])]]))
    fb = pulses(rises, highs, time)
    ref = pulses(ref_rises, ref_highs, time)
    write_run(tmp_path / "run.txt", {"time": time, "v(ref)": ref, "v(fb)": fb})

    table = loop_measure.read_run(tmp_path / "run.txt", ["time", "v(ref)", "v(fb)"])
    period = loop_measure.reference_period(loop_measure.rising_edges(table["time"], table["v(ref)"], 0.5))
    errors = loop_measure.window_errors_ppm(loop_measure.rising_edges(table["time"], table["v(fb)"], 0.5), period)
    assert len(errors) == 4
    assert errors == pytest.approx(np.full(4, 30.0), abs=1.0)

    falls = loop_measure.crossings(table["time"], table["v(fb)"], 0.5, "fall")
    assert loop_measure.window_errors_ppm(falls, period) == pytest.approx(np.full(4, -70.0), abs=2.0)


def test_slow_fb_reads_negative():
    errors = loop_measure.window_errors_ppm(fb_edges_with_error([-25.0] * 4), PERIOD)
    assert errors == pytest.approx(np.full(4, -25.0), abs=0.01)


def test_worst_window_in_both_orders():
    for order in ([40.0, 5.0, -20.0, 3.0], [3.0, -20.0, 5.0, 40.0]):
        errors = loop_measure.window_errors_ppm(fb_edges_with_error([200.0] + order), PERIOD)
        assert errors == pytest.approx(order, abs=0.01)
        assert loop_measure.worst(errors) == pytest.approx(40.0, abs=0.01)
    assert loop_measure.worst([-30.0, 10.0]) == -30.0
    assert loop_measure.worst([10.0, -30.0]) == -30.0


def test_too_few_edges_raise():
    with pytest.raises(MeasureError):
        loop_measure.window_errors_ppm(fb_edges_with_error([0.0] * 3), PERIOD)
    with pytest.raises(MeasureError):
        loop_measure.worst([])


def test_phase_error_sign_and_pairing():
    ref = PERIOD * np.arange(1, 12)
    lag = loop_measure.phase_errors(ref, ref + 0.2e-9, PERIOD)
    lead = loop_measure.phase_errors(ref, ref - 0.3e-9, PERIOD)
    assert lag == pytest.approx(np.full(11, 0.2e-9), rel=1e-6, abs=0)
    assert lead == pytest.approx(np.full(11, -0.3e-9), rel=1e-6, abs=0)
    # a missing fb edge is a slip, never a larger error
    with pytest.raises(MeasureError):
        loop_measure.phase_errors(ref, np.delete(ref + 0.2e-9, 5), PERIOD)


def test_count_error():
    ref = PERIOD * np.arange(1, 30)
    fb = ref + 0.4e-9
    assert loop_measure.count_error(ref, fb) == 0
    assert loop_measure.count_error(ref, np.delete(fb, 22)) == -1
    assert loop_measure.count_error(ref, np.sort(np.append(fb, ref[23] + 5e-9))) == 1
    with pytest.raises(MeasureError):
        loop_measure.count_error(ref, fb[:15])


def test_filter_charge_and_sign():
    time = np.linspace(0, 100e-9, 1001)
    vctrl = 0.6 + 1e-3 * time / time[-1]
    vc1 = 0.6 + 2e-4 * time / time[-1]
    charge = loop_measure.filter_charge(time, vctrl, vc1, 56e-12, 2.4e-12, 0.0, 100e-9)
    assert charge == pytest.approx(56e-12 * 2e-4 + 2.4e-12 * 1e-3, rel=1e-9, abs=0)
    assert loop_measure.correction_sign(np.full(10, 0.25e-9), charge) == 1
    assert loop_measure.correction_sign(np.full(10, -0.25e-9), charge) == -1
    assert loop_measure.correction_sign(np.full(10, -0.25e-9), -charge) == 1
    with pytest.raises(MeasureError):
        loop_measure.correction_sign(np.full(10, 1e-12), charge)
    with pytest.raises(MeasureError):
        loop_measure.filter_charge(time, vctrl, vc1, 56e-12, 2.4e-12, 0.0, 200e-9)


def test_mean_power():
    # 5 mA for the first quarter and 1 mA after, on an uneven grid; ngspice's source current is negative
    time = np.unique(np.concatenate([np.geomspace(1e-12, 40e-9, 400), [0.0, 9.999e-9, 10.001e-9]]))
    current = -np.where(time < 10e-9, 5e-3, 1e-3)
    assert loop_measure.mean_power(time, current, 1.2, 0.0, 40e-9) == pytest.approx(1.2 * 2e-3, rel=1e-3)
    assert loop_measure.mean_power(time, current, 1.2, 20e-9, 40e-9) == pytest.approx(1.2e-3, rel=1e-6)
    with pytest.raises(MeasureError):
        loop_measure.mean_power(time, current, 1.2, 20e-9, 80e-9)


def test_missing_or_garbled_file_raises(tmp_path):
    with pytest.raises(MeasureError):
        loop_measure.read_run(tmp_path / "absent.txt", ["time"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(fb)\n0 0\n1e-12 0.5\n2e-12 nonsense\n")
    with pytest.raises(MeasureError):
        loop_measure.read_run(garbled, ["time", "v(fb)"])
    short = tmp_path / "short.txt"
    short.write_text("time v(ref)\n0 0\n1e-12 1\n2e-12 0\n")
    with pytest.raises(MeasureError):
        loop_measure.read_run(short, ["time", "v(ref)", "v(fb)"])
    backwards = tmp_path / "backwards.txt"
    backwards.write_text("time v(fb)\n0 0\n2e-12 1\n1e-12 0\n")
    with pytest.raises(MeasureError):
        loop_measure.read_run(backwards, ["time", "v(fb)"])


def test_repeated_time_points_keep_the_last(tmp_path):
    path = tmp_path / "repeat.txt"
    path.write_text("time v(fb)\n0 0\n1e-12 0\n1e-12 1\n2e-12 1\n")
    table = loop_measure.read_run(path, ["time", "v(fb)"])
    assert list(table["time"]) == [0, 1e-12, 2e-12]
    assert list(table["v(fb)"]) == [0, 1, 1]


def band_curve(band):
    # 30 MHz a code, falling with the code
    return 3.0e9 - 30e6 * band


def test_band_search_takes_the_nearest():
    asked = []

    def frequency_at(band):
        asked.append(band)
        return band_curve(band)

    # 2.825 GHz lies between codes 5 (2.85) and 6 (2.82), nearer 6
    assert loop_measure.search_band(frequency_at, 2.825e9) == 6
    assert len(set(asked)) <= 6
    # between the same codes, nearer 5
    assert loop_measure.search_band(band_curve, 2.845e9) == 5
    assert loop_measure.search_band(band_curve, 3.1e9) == 0
    assert loop_measure.search_band(band_curve, 2.0e9) == 15


def test_control_for_a_known_curve():
    def curve(vctrl):
        return 2.8e9 + 200e6 * (vctrl - 0.6) - 300e6 * (vctrl - 0.6) ** 2

    controls = [0.5, 0.6, 0.7]
    freqs = [curve(v) for v in controls]
    target = curve(0.63)
    assert loop_measure.control_for(controls, freqs, target, 0.6) == pytest.approx(0.63, abs=1e-6)
    # a wrong-signed gain is refused, never solved
    with pytest.raises(MeasureError):
        loop_measure.control_for(controls, freqs[::-1], target, 0.6)
    with pytest.raises(MeasureError):
        loop_measure.control_for(controls, freqs, 3.5e9, 0.6)
    with pytest.raises(MeasureError):
        loop_measure.control_for(controls[:2], freqs[:2], target, 0.6)


def test_restart_edges_skip_edges_before_the_restart():
    fb = np.array([100e-9, 149.6e-9, 159.5e-9, 169.5e-9])
    assert loop_measure.restart_edges(fb, 142e-9) == (149.6e-9, 159.5e-9)


def test_restart_edges_need_two_edges():
    with pytest.raises(MeasureError):
        loop_measure.restart_edges(np.array([100e-9, 149.6e-9]), 142e-9)
    with pytest.raises(MeasureError):
        loop_measure.restart_edges(np.array([]), 142e-9)


def test_placement_error_sign():
    ref = np.array([149.7e-9, 159.7e-9, 169.7e-9])
    # the anchor 3 ps later than placed, then 3 ps earlier
    assert loop_measure.placement_error(ref, 160.003e-9, 0.3e-9, PERIOD) == pytest.approx(3e-12, abs=1e-15)
    assert loop_measure.placement_error(ref, 159.997e-9, 0.3e-9, PERIOD) == pytest.approx(-3e-12, abs=1e-15)


def test_placement_error_needs_a_reference_edge_near():
    with pytest.raises(MeasureError):
        loop_measure.placement_error(np.array([154.0e-9]), 160e-9, 0.3e-9, PERIOD)
    with pytest.raises(MeasureError):
        loop_measure.placement_error(np.array([]), 160e-9, 0.3e-9, PERIOD)


def test_calibrated_control_carries_the_read_to_the_target_along_the_gain():
    # 200 MHz/V through 2.825 GHz at 0.55 V
    controls = np.array([0.35, 0.45, 0.55, 0.65, 0.75])
    curve = loop_measure.TuningCurve(controls, 2.825e9 + 200e6 * (controls - 0.55))
    target = 2.825e9
    # a core 300 ppm slow at the preset needs 4.2375 mV more, and one 300 ppm fast as much less
    slow = loop_measure.calibrated_control(curve, 0.55, target * (1 - 300e-6), target)
    fast = loop_measure.calibrated_control(curve, 0.55, target * (1 + 300e-6), target)
    assert slow - 0.55 == pytest.approx(300e-6 * target / 200e6, rel=1e-6)
    assert fast - 0.55 == pytest.approx(-300e-6 * target / 200e6, rel=1e-6)
    assert loop_measure.calibrated_control(curve, 0.55, target, target) == pytest.approx(0.55, abs=1e-12)


def test_calibrated_control_refuses_a_falling_gain_or_a_wild_read():
    class Falling:
        def gain(self, control):
            return -200e6

    with pytest.raises(MeasureError):
        loop_measure.calibrated_control(Falling(), 0.55, 2.825e9, 2.825e9)
    controls = np.array([0.35, 0.45, 0.55, 0.65, 0.75])
    rising = loop_measure.TuningCurve(controls, 2.825e9 + 200e6 * (controls - 0.55))
    with pytest.raises(MeasureError):
        loop_measure.calibrated_control(rising, 0.55, 2.825e9 / 2, 2.825e9)
    with pytest.raises(MeasureError):
        loop_measure.calibrated_control(rising, 0.55, float("nan"), 2.825e9)
