import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "loop"))
import oscillator  # noqa: E402

TARGET = 2.825e9
# band readings at vmid of the clean-clone CI run at b868310 (loop bench, schematic)
SLOW = {0: 2.88426e9, 1: 2.85498e9, 2: 2.82522e9, 3: 2.79758e9, 4: 2.76817e9, 8: 2.66335e9, 12: 2.57040e9}
FAST = {4: 2.95796e9, 8: 2.85670e9, 9: 2.83396e9, 10: 2.81063e9, 11: 2.78893e9, 12: 2.76554e9}
TYPICAL = {4: 2.86312e9, 5: 2.83730e9, 6: 2.81093e9, 7: 2.78642e9}


def bank(top=3.03e9, unit=0.0187):
    """Bands of a tank whose bank adds equal steps of capacitance."""
    return {code: top / np.sqrt(1 + code * unit) for code in range(16)}


def search(readings, target, first=(4, 12)):
    measured = {code: readings[code] for code in first}
    rounds = 1
    while codes := oscillator.next_codes(measured, target):
        measured.update({code: readings[code] for code in codes})
        rounds += 1
    return min(measured, key=lambda code: abs(measured[code] - target)), measured, rounds


def test_corner_readings_give_the_band_of_the_wider_search_in_four_runs():
    for readings, band, pair in ((SLOW, 2, {2, 3}), (FAST, 9, {9, 10})):
        found, measured, rounds = search(readings, TARGET)
        assert found == band
        assert set(measured) == {4, 12} | pair
        assert rounds == 2


def test_typical_pair_settles_the_search_at_once():
    found, measured, rounds = search(TYPICAL, TARGET, first=(5, 6))
    assert (found, set(measured), rounds) == (5, {5, 6}, 1)


def test_nearest_band_over_the_bank_in_two_rounds():
    readings = bank()
    for target in np.linspace(readings[15] * 0.98, readings[0] * 1.02, 41):
        found, measured, rounds = search(readings, target)
        assert found == min(readings, key=lambda code: abs(readings[code] - target))
        assert rounds <= 3 and len(measured) <= 5


def test_settled_by_an_adjacent_pair_or_an_end_beyond_the_target():
    assert oscillator.bracketed({2: 2.83e9, 3: 2.80e9}, TARGET)
    assert not oscillator.bracketed({2: 2.83e9, 4: 2.78e9}, TARGET)
    # the pair in the wrong order settles nothing
    assert not oscillator.bracketed({2: 2.80e9, 3: 2.83e9}, TARGET)
    assert oscillator.bracketed({0: 2.80e9}, TARGET)
    assert oscillator.bracketed({15: 2.90e9}, TARGET)
    assert not oscillator.bracketed({0: 2.90e9, 15: 2.70e9}, TARGET)


def test_a_line_that_misses_goes_on_from_the_nearer_codes():
    # a bank that falls slowly to code 10 and steeply after it, so the line through 4 and 12 lands
    # several codes below the target
    readings = {code: 2.95e9 - 5e6 * code - (300e6 if code > 10 else 0) for code in range(16)}
    found, measured, rounds = search(readings, 2.911e9)
    assert found == 8
    assert rounds >= 3


def test_one_side_only_extrapolates_towards_the_target():
    readings = bank()
    assert oscillator.next_codes({4: readings[4], 5: readings[5]}, readings[0] * 0.999) == [0, 1]
    assert oscillator.next_codes({10: readings[10], 12: readings[12]}, readings[15] * 1.001) == [14, 15]
