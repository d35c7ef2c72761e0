import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "loop"))
import decks  # noqa: E402
import loop_measure  # noqa: E402
from measure import MeasureError  # noqa: E402


def corners(expression):
    """The (ns, V) points of a shifted level, as ngspice's pwl() reads them."""
    numbers = [float(value) for value in re.findall(r"-?\d+\.\d+(?:e[-+]\d+)?|-?\d+", expression.split(",", 1)[1])]
    return np.array(numbers).reshape(-1, 2)


def level_at(points, time_ns):
    # pwl() extends its first and last segments, so a flat end must be there to hold the level
    x, y = points[:, 0], points[:, 1]
    if time_ns >= x[-1]:
        return y[-1] + (y[-1] - y[-2]) / (x[-1] - x[-2]) * (time_ns - x[-1])
    if time_ns <= x[0]:
        return y[0] + (y[1] - y[0]) / (x[1] - x[0]) * (time_ns - x[0])
    return float(np.interp(time_ns, x, y))


def test_shifted_level_holds_flat_at_both_ends():
    expression = decks.shifted_pwl([(-2.5e-9, 1)], 1.2)
    assert expression.startswith("v = pwl(time*1e9-v(shift), ")
    points = corners(expression)
    assert level_at(points, -100.0) == pytest.approx(0.0)
    assert level_at(points, -2.53) == pytest.approx(0.0)
    assert level_at(points, -2.5) == pytest.approx(0.6)
    assert level_at(points, 500.0) == pytest.approx(1.2)


def test_shifted_level_falls_where_it_starts_high():
    points = corners(decks.shifted_pwl([(-2.5e-9, 0)], 1.2, start_level=1))
    assert level_at(points, -3.0) == pytest.approx(1.2)
    assert level_at(points, 300.0) == pytest.approx(0.0)


def test_shifted_reference_edges_in_ns():
    points = corners(decks.shifted_pwl(decks.reference_changes([-0.3e-9, 9.7e-9]), 1.2))
    assert level_at(points, -0.3) == pytest.approx(0.6)
    assert level_at(points, 4.7) == pytest.approx(0.6)
    assert level_at(points, 2.0) == pytest.approx(1.2)
    assert level_at(points, 7.0) == pytest.approx(0.0)
    assert level_at(points, 1000.0) == pytest.approx(0.0)


def test_edges_too_close_raise():
    with pytest.raises(MeasureError):
        decks.shifted_pwl([(0.0, 1), (20e-12, 0)], 1.2)


def deck_tank():
    curve = loop_measure.TuningCurve([0.35, 0.53, 0.55, 0.6, 0.85],
                                           [2.787e9, 2.821e9, 2.827e9, 2.837e9, 2.889e9], anchors=[1, 2])
    snapshot = {"vctrl_ripple": 0.001, "tankp": 1.3, "tankn": 1.1, "tailgate": 0.5, "gates": [1.18, 1.17]}
    return {"band": 5, "vctrl": 0.544, "c1top": 0.544, "capacitance": 1.27e-12, "leakage": -2.4e-9,
            "counter_delay": 0.62e-9, "curve": curve, "gate_names": ["xslice1.gatep", "xslice1.gaten"],
            "snapshot": snapshot}


def control_lines(deck):
    return deck[deck.index(".control"):deck.index(".endc")].splitlines()


def test_whole_core_keeps_trtol_at_7_before_its_run():
    timing = {"anchor": 160e-9, "release_ahead": 2.5e-9, "pump_on": 22e-9, "sync_off": 142e-9, "pause": 153e-9,
              "window": 142.5e-9, "cycles": 28, "ratio": 28, "rises": 10e-9 * np.arange(-15, 3)}
    for stop in (152.5e-9, 300e-9):
        lines = control_lines(decks.transistor_deck("h.spice", "n.spice", 1.2, 5, stop, "out.txt", deck_tank(),
                                                    timing, 1))
        assert "set xtrtol=7" in lines
        assert lines.index("set xtrtol=7") < next(index for index, line in enumerate(lines)
                                                   if line.startswith("tran "))


def test_settling_deck_leaves_trtol_to_ngspice():
    deck = decks.settling_deck("h.spice", "n.spice", 1.2, 5, [20e-9, 30e-9], 40e-9, "out.txt", deck_tank())
    assert not any("trtol" in line for line in control_lines(deck))
    assert any(line.startswith("tran ") for line in control_lines(deck))
