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
