"""Divider periods read from fb edges, and the tuning table moved to the locked control."""

import itertools
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "loop"))
sys.path.insert(0, str(ROOT / "benches"))
import full_agreement  # noqa: E402
from measure import MeasureError  # noqa: E402

FREQUENCY = 2.825e9


def test_ratios_from_fb_edges():
    ratios = [28, 29, 27, 28, 30, 26, 28]
    edges = np.concatenate(([1e-9], 1e-9 + np.cumsum(ratios) / FREQUENCY))
    # a few ps of timing noise on each edge
    edges += np.array([2e-12, -3e-12, 1e-12, 0.0, -2e-12, 3e-12, -1e-12, 2e-12])
    assert full_agreement.inferred_ratios(edges, FREQUENCY).tolist() == ratios


def test_ratios_at_the_wrong_frequency_fail():
    edges = 1e-9 + np.cumsum([0] + [28] * 6) / FREQUENCY
    with pytest.raises(MeasureError):
        full_agreement.inferred_ratios(edges, FREQUENCY * 1.015)
    with pytest.raises(MeasureError):
        full_agreement.inferred_ratios(edges[:1], FREQUENCY)


def test_table_moved_to_the_locked_control():
    vctrl = [0.35, 0.45, 0.55, 0.65, 0.75, 0.85]
    frequency = [2.79e9, 2.81e9, 2.83e9, 2.85e9, 2.87e9, 2.89e9]
    table = full_agreement.moved_table(vctrl, frequency, 0.70, FREQUENCY)
    assert table(0.70) == pytest.approx(FREQUENCY, rel=1e-12)
    # the slope stays 200 MHz/V, and a control above the lock point runs faster
    assert table(0.75) - table(0.65) == pytest.approx(20e6, rel=1e-9)
    assert table(0.80) > table(0.70)


def test_periods_go_on_with_the_last_pattern():
    ratios = [29, 28, 28, 28, 27, 28, 29, 28, 27, 28, 28, 29]
    taken = list(itertools.islice(full_agreement.continued(ratios), 28))
    assert taken[:12] == ratios
    assert taken[12:20] == ratios[4:] and taken[20:28] == ratios[4:]
    with pytest.raises(MeasureError):
        full_agreement.continued(ratios[:7])


def square(edges, time, vdd=1.2, edge=40e-12):
    """A wave high for 2 ns from each rising edge, sampled at the given times."""
    value = np.zeros_like(time)
    for rise in edges:
        value = np.maximum(value, np.clip((time - rise) / edge + 0.5, 0, 1) * np.clip((rise + 2e-9 - time) / edge + 0.5, 0, 1))
    return value * vdd


def locked_run(late_fb):
    """A run locked at word 28.25 with fb_div 20 ps after the reference, and the logic's fb late_fb after it."""
    pattern = [28, 28, 29, 28, 28, 28, 29, 28]
    ratios = pattern * 20
    fb_div = 5e-9 + 20e-12 + np.concatenate(([0.0], np.cumsum(ratios))) / FREQUENCY
    ref = 5e-9 + 1e-8 * np.arange(len(ratios) + 1)
    corners = np.concatenate([edges + offset for edges in (ref, fb_div, fb_div + late_fb)
                              for offset in (-20e-12, 20e-12, 2e-9 - 20e-12, 2e-9 + 20e-12)])
    time = np.unique(np.concatenate((np.arange(0, ref[-1] + 5e-9, 0.25e-9), corners)))
    return {"time": time, "v(ref)": square(ref, time), "fb_div": square(fb_div, time),
            "v(fb)": square(fb_div + late_fb, time), "v(vctrl)": np.full_like(time, 0.66),
            "c1top": np.full_like(time, 0.66)}


def fits():
    vctrl = [0.35, 0.45, 0.55, 0.65, 0.75, 0.85]
    return {"tuning": {"6": {"vctrl_v": vctrl, "frequency_hz": [2.79e9 + 0.2e9 * (v - 0.35) for v in vctrl]}},
            "lock_points": [{"target": FREQUENCY, "capacitance": 1.3e-12, "leakage": 1e-9}],
            "charge_table": {"phase_s": [-2e-9, 0.0, 2e-9], "charge_c": [-2e-13, 0.0, 2e-13]},
            "r1_ohm": 11e3, "c1_f": 56e-12, "c2_drawn_f": 2e-12, "vctrl_wires_f": 30e-15,
            "divider_delay_s": 0.5e-9}


def test_the_run_is_read_at_the_detector_input_not_after_the_logic_buffer():
    for late_fb in (0.0, 150e-12):
        found = full_agreement.compare(locked_run(late_fb), fits(), 6, 1.2)
        assert found["start_error_ns"] == pytest.approx(0.020, abs=1e-4)
        assert found["locked_vctrl_v"] == pytest.approx(0.66)


def test_a_run_without_fb_div_fails():
    run = locked_run(0.0)
    del run["fb_div"]
    with pytest.raises(KeyError):
        full_agreement.compare(run, fits(), 6, 1.2)
