"""The temperature walk's drift case, its drifted bands, search points, lock points and tap margin."""

import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests" / "cocotb"))
from model.plant import Case  # noqa: E402
from model.sampled import Tuning  # noqa: E402
import temperature_walk as walk  # noqa: E402

LOCK_POINTS = [{"band": 4, "frequency_hz": 2.73e9, "drift_ppm_per_k": -56.7},
               {"band": 7, "frequency_hz": 2.80e9, "drift_ppm_per_k": -50.6},
               {"band": 10, "frequency_hz": 2.87e9, "drift_ppm_per_k": -42.7}]


def drift_file(tmp_path, corners):
    path = tmp_path / "drift.json"
    path.write_text(json.dumps({"source": "written by the test", "corners": corners}))
    return path


def flat_band(frequency):
    return Tuning([0.2, 1.0], [frequency, frequency])


# drift case

def test_committed_case_holds_every_corner():
    for corner in walk.CORNERS:
        reference, frequencies, drifts = walk.load_drift(walk.DRIFT_FILE, corner)
        assert reference in (27.0, 125.0, -40.0)
        assert list(frequencies) == [2.73e9, 2.80e9, 2.87e9]
        assert np.all(drifts < 0)


def test_drift_read_in_ppm_and_sorted(tmp_path):
    path = drift_file(tmp_path, {"tt": {"corner_temperature_c": 27, "lock_points": LOCK_POINTS[::-1]}})
    reference, frequencies, drifts = walk.load_drift(path, "tt")
    assert reference == 27.0
    assert list(frequencies) == [2.73e9, 2.80e9, 2.87e9]
    assert drifts == pytest.approx([-56.7e-6, -50.6e-6, -42.7e-6])


@pytest.mark.parametrize("corners, corner", [
    ({"tt": {"corner_temperature_c": 27, "lock_points": LOCK_POINTS}}, "slow"),
    ({"tt": {"lock_points": LOCK_POINTS}}, "tt"),
    ({"tt": {"corner_temperature_c": 27, "lock_points": LOCK_POINTS[:1]}}, "tt"),
    ({"tt": {"corner_temperature_c": 27, "lock_points": LOCK_POINTS[:2] + LOCK_POINTS[1:2]}}, "tt"),
    ({"tt": {"corner_temperature_c": 27, "lock_points": [{"frequency_hz": 2.8e9}] + LOCK_POINTS[1:]}}, "tt"),
    ({"tt": {"corner_temperature_c": "warm", "lock_points": LOCK_POINTS}}, "tt"),
    ({"tt": {"corner_temperature_c": 27, "lock_points": [dict(LOCK_POINTS[0], drift_ppm_per_k="nan")]
             + LOCK_POINTS[1:]}}, "tt"),
])
def test_unusable_drift_fails(tmp_path, corners, corner):
    with pytest.raises(walk.DriftError):
        walk.load_drift(drift_file(tmp_path, corners), corner)


def test_missing_or_garbled_drift_file_fails(tmp_path):
    with pytest.raises(walk.DriftError, match="cannot read"):
        walk.load_drift(tmp_path / "absent.json", "tt")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"corners": {"tt": ')
    with pytest.raises(walk.DriftError, match="not JSON"):
        walk.load_drift(garbled, "tt")


# drifted bands

def test_band_moves_by_the_drift_at_its_frequency():
    frequencies = np.array([2.73e9, 2.80e9, 2.87e9])
    drifts = np.array([-56.7e-6, -50.6e-6, -42.7e-6])
    bands = {0: flat_band(2.80e9), 1: flat_band(2.765e9), 2: flat_band(2.60e9), 3: flat_band(3.0e9)}
    hot = walk.drifted(bands, frequencies, drifts, 100.0)
    assert float(hot[0](0.6)) == pytest.approx(2.80e9 * (1 - 50.6e-4))
    # half-way between two lock points, and held at the end ones beyond them
    assert float(hot[1](0.6)) == pytest.approx(2.765e9 * (1 - 53.65e-4))
    assert float(hot[2](0.6)) == pytest.approx(2.60e9 * (1 - 56.7e-4))
    assert float(hot[3](0.6)) == pytest.approx(3.0e9 * (1 - 42.7e-4))
    cold = walk.drifted(bands, frequencies, drifts, -67.0)
    assert float(cold[0](0.6)) == pytest.approx(2.80e9 * (1 + 50.6e-6 * 67))


def test_drifting_plant_follows_the_temperature():
    case = Case.load(ROOT / "tests" / "cases" / "model_tt.json")
    frequencies = np.array([2.7e9, 2.9e9])
    drifts = np.array([-40e-6, -60e-6])
    plant = walk.DriftingPlant(case, frequencies, drifts)
    band, vmid = 7, case.vdd / 2
    at_27 = float(case.tunings[band](vmid))
    assert float(plant.tunings[band](vmid)) == pytest.approx(at_27)
    plant.set_temperature(98.0)
    share = np.interp(at_27, frequencies, drifts)
    assert float(plant.tunings[band](vmid)) == pytest.approx(at_27 * (1 + share * 98.0))
    assert float(plant.tunings[band](vmid)) < at_27
    plant.rescale(1.01)
    assert float(plant.tunings[band](vmid)) == pytest.approx(at_27 * (1 + share * 98.0) * 1.01)


# lock point, search points and margin

def test_lock_point_on_a_line():
    line = Tuning.line(2.8e9, 200e6, 0.6)
    assert walk.lock_point(line, 2.82e9, 1.2) == pytest.approx(0.7, abs=1e-9)
    assert walk.lock_point(line, 2.78e9, 1.2) == pytest.approx(0.5, abs=1e-9)
    with pytest.raises(ValueError):
        walk.lock_point(line, 3.0e9, 1.2)


def test_search_words_around_each_band_middle():
    # bands fall by 30 MHz a code from 2.86 GHz at vmid
    bands = {band: Tuning.line(2.86e9 - 30e6 * band, 200e6, 0.6) for band in range(4)}
    pairs = walk.search_words(bands, 1.2, 100e6)
    assert len(pairs) == 3 * (2 * walk.QUARTER_COUNTS + 1)
    assert {band for band, _ in pairs} == {1, 2, 3}
    middle_words = [word for band, word in pairs[walk.QUARTER_COUNTS::2 * walk.QUARTER_COUNTS + 1]]
    for band, word in zip((1, 2, 3), middle_words):
        middle = 2.86e9 - 30e6 * band + 15e6
        assert word == round(middle / (1 - 1 / 400) / 100e6 * 2 ** 24)
    # a quarter count apart, a count either side of the middle
    first_edge = [word for _, word in pairs[:2 * walk.QUARTER_COUNTS + 1]]
    steps = np.diff(first_edge)
    assert np.all(steps > 0)
    assert steps.mean() == pytest.approx(middle_words[0] / 4 / walk.COUNT_WINDOW, rel=1e-3)


def test_search_words_keep_to_the_word_range():
    bands = {band: Tuning.line(2.86e9 - 30e6 * band, 200e6, 0.6) for band in range(4)}
    words = [word for _, word in walk.search_words(bands, 1.2, 100e6, low=0, high=2 ** 40)]
    ordered = sorted(words)
    narrowed = walk.search_words(bands, 1.2, 100e6, low=ordered[3], high=ordered[-4])
    assert [word for _, word in narrowed] == [word for word in words if ordered[3] <= word <= ordered[-4]]
    assert len(narrowed) == len(words) - 6


def test_tap_margin_both_sides():
    assert walk.tap_margin(0.70, 0.39, 0.81) == pytest.approx(0.11)
    assert walk.tap_margin(0.45, 0.39, 0.81) == pytest.approx(0.06)
    assert walk.tap_margin(0.83, 0.39, 0.81) == pytest.approx(-0.02)
    assert walk.tap_margin(0.37, 0.39, 0.81) == pytest.approx(-0.02)


def test_highest_point_in_either_order():
    low, high = (28 << 24, 7, 0.62), (29 << 24, 6, 0.71)
    assert walk.highest_point([low, high]) == high
    assert walk.highest_point([high, low]) == high
    with pytest.raises(ValueError):
        walk.highest_point([])
