import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "loop"))
import decks  # noqa: E402
import loop  # noqa: E402
import loop_measure  # noqa: E402
from measure import MeasureError  # noqa: E402
from test_loop_decks import corners, deck_tank, level_at  # noqa: E402

TIMING = {"anchor": 160e-9, "release_ahead": 2.5e-9, "pump_on": 22e-9, "sync_off": 142e-9, "pause": 153e-9,
          "window": 142.5e-9, "cycles": 28, "ratio": 28, "rises": 10e-9 * np.arange(-15, 3)}


def core_run(frequency, vctrl=0.55):
    """A tank at FREQUENCY and a flat vctrl over the read window, as a step run's table holds them."""
    time = np.arange(120e-9, 156e-9, 2e-12)
    return {"time": time, "tank": 0.4 * np.sin(2 * np.pi * frequency * time), "v(vctrl)": np.full(time.size, vctrl)}


def tank(gain=212e6, vctrl=0.55):
    curve = loop_measure.TuningCurve([vctrl - 0.015, vctrl + 0.015],
                                     [loop.TARGET_HZ - 0.015 * gain, loop.TARGET_HZ + 0.015 * gain], degree=1)
    return {"curve": curve}


def test_a_slow_core_gets_a_longer_reference_period():
    # the core 500 ppm slow of the target: the reference stretches by 500 ppm
    frequency = loop.TARGET_HZ * (1 - 500e-6)
    log = f"anchor_ns = 159.98\nref_scale = {loop.TARGET_HZ / frequency:.9f}\n"
    found = loop.stretched_reference(core_run(frequency), log, tank())
    assert found["frequency"] == pytest.approx(frequency, rel=2e-6)
    assert found["period"] == pytest.approx(loop.PERIOD / (1 - 500e-6), rel=2e-6)
    assert found["scale"] == pytest.approx(1 - 500e-6, rel=2e-6)
    # and a fast one a shorter period and a scale above one
    frequency = loop.TARGET_HZ * (1 + 300e-6)
    found = loop.stretched_reference(core_run(frequency), f"ref_scale = {loop.TARGET_HZ / frequency:.9f}\n", tank())
    assert found["period"] < loop.PERIOD and found["scale"] > 1


def test_a_stretch_that_disagrees_with_the_window_or_is_missing_fails():
    frequency = loop.TARGET_HZ * (1 - 500e-6)
    # the stretch inverted: the period of a core 500 ppm fast
    with pytest.raises(MeasureError):
        loop.stretched_reference(core_run(frequency), f"ref_scale = {frequency / loop.TARGET_HZ:.9f}\n", tank())
    for log in ("anchor_ns = 159.98\n", "ref_scale = 1.0005\nref_scale = 1.0005\n", "ref_scale = nan(ind)\n",
                "ref_scale = 1.05\n"):
        with pytest.raises(MeasureError):
            loop.stretched_reference(core_run(frequency), log, tank())


def test_the_reference_stretches_about_the_anchor():
    expression = decks.shifted_pwl(decks.reference_changes([-0.3e-9, 9.7e-9, 19.7e-9]), 1.2, scaled=True)
    assert expression.startswith("v = pwl((time*1e9-v(shift))/v(scale), ")
    points = corners(expression)

    def level(time_ns, scale):
        return level_at(points, time_ns / scale)

    # the edge placed 19.7 ns after the anchor comes 19.7 ps later at a scale of 1 + 1e-3: 10 ps after the
    # placed edge the reference is past the middle of its rise unscaled and short of it scaled
    assert level(19.71, 1.0) > 0.6 > level(19.71, 1 + 1e-3)
    # the edge 0.3 ns before the anchor moves by only 0.3 ps
    assert level(-0.3, 1 + 1e-3) == pytest.approx(0.6, abs=0.02)
    assert not decks.shifted_pwl([(-2.5e-9, 1)], 1.2).count("v(scale)")


def test_only_a_stretched_run_alters_its_scale_at_the_pause():
    plain = decks.transistor_deck("h.spice", "n.spice", 1.2, 5, 300e-9, "out.txt", deck_tank(), TIMING, 1)
    stretched = decks.transistor_deck("h.spice", "n.spice", 1.2, 5, 300e-9, "out.txt", deck_tank(),
                                      dict(TIMING, scale_read=(132e-9, 50)), 1)
    for deck in (plain, stretched):
        assert "\nvscale scale 0 1\n" in deck
        assert "/v(scale)" in deck.split("bref ref_source 0 ", 1)[1].splitlines()[0]
    assert "alter vscale" not in plain
    lines = stretched.splitlines()
    order = [next(index for index, line in enumerate(lines) if line.startswith(start))
             for start in ("alter vshift", "meas tran scale_to", "alter vscale dc = $&ref_scale", "delete all",
                           "resume")]
    assert order == sorted(order)
    assert any(line.endswith("rise=51 from=1.32e-07") for line in lines)
    # a read that would run past the pause fails
    with pytest.raises(MeasureError):
        decks.transistor_deck("h.spice", "n.spice", 1.2, 5, 300e-9, "out.txt", deck_tank(),
                              dict(TIMING, scale_read=(140e-9, 50)), 1)
