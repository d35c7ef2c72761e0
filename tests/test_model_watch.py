import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import model_bench as mb  # noqa: E402
from measure import MeasureError  # noqa: E402

VDD = 1.2


def source(deck, name):
    """Time and level pairs of a pwl source of the deck."""
    line = next(line for line in deck.splitlines() if line.startswith(f"{name} "))
    values = [float(value) for value in re.search(r"pwl\(([^)]*)\)", line)[1].split()]
    return np.array(values[0::2]), np.array(values[1::2])


def level_at(deck, name, t):
    times, levels = source(deck, name)
    return np.interp(t, times, levels)


def test_watch_deck_runs_one_check():
    deck = mb.watch_deck("h.spice", "n.spice", VDD, 11, 0.6794, "w.txt")
    times, levels = source(deck, "vclock")
    rises = times[1:][(levels[1:] > VDD / 2) & (levels[:-1] < VDD / 2)]
    assert rises * 1e9 == pytest.approx([25.025, 35.025, 45.025, 65.025, 75.025, 85.025], abs=0.03)
    # code 01 (the low tap) around the check, 10 (the high tap) between the changes
    for t, tap1, tap0 in ((20e-9, 0, 1), (60e-9, 1, 0), (80e-9, 1, 0), (150e-9, 0, 1)):
        assert level_at(deck, "vtap1", t) == pytest.approx(tap1 * VDD)
        assert level_at(deck, "vtap0", t) == pytest.approx(tap0 * VDD)
    # no clock while a tap changes
    for change in mb.WATCH_TAP_CHANGES:
        assert level_at(deck, "vclock", change + mb.WATCH_EDGE / 2) == 0
    assert "xcmp vctrl_pin tcap vmid vlow vhigh tap0 tap1 clk ib_cmp out vdd 0 comparator" in deck
    assert "vkick vctrl vctrl_pin 0" in deck
    assert "rset set vctrl 1meg" in deck and "vset set 0 0.6794" in deck
    # band 11 is 1011: bits 0, 1 and 3 set
    assert "xvco tankp tankn vctrl logic1 logic1 logic0 logic1 vmid logic0 ib_vco vdd 0 vco" in deck


def inputs():
    tuning = {"11": {"vctrl_v": [0.35, 0.55, 0.65, 0.91], "frequency_hz": [2.73e9, 2.78e9, 2.80e9, 2.85e9]}}
    return {"fref_hz": 100e6, "r1_ohm": 18.5e3, "c1_f": 50e-12, "divider_delay_s": 0.56e-9,
            "tuning": tuning, "charge_table": {"phase_s": [-1e-9, 1e-9], "charge_c": [-34e-15, 34e-15]},
            "lock_points": [{"target": 2.8e9, "band": 11, "vctrl": 0.65, "c2": 3.3e-12, "leakage": -2e-9}]}


def table(kick=1e-15):
    time = np.arange(0.0, 220e-9, 5e-12)
    clock = np.zeros(time.size)
    for edge in mb.WATCH_CLOCKS:
        clock[(time >= edge) & (time < edge + 5e-9)] = VDD
    current = np.zeros(time.size)
    current[(time >= 25e-9) & (time < 26e-9)] = kick / 1e-9
    current[(time >= 30e-9) & (time < 31e-9)] = -kick / 1e-9
    return {"time": time, "v(clk)": clock, "i(vkick)": current, "v(vctrl)": np.full(time.size, 0.65)}


def test_watch_rows_of_a_kick_and_its_return(capsys):
    mb.watch_spur_rows(inputs(), table(), VDD)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["watch_charge_fc"]) == pytest.approx(0.0, abs=0.01)
    single = float(printed["watch_spur_dbc"])
    mb.watch_spur_rows(inputs(), table(2e-15), VDD)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["watch_spur_dbc"]) - single == pytest.approx(6.02, abs=0.05)


def test_watch_rows_refuse_a_garbled_run():
    broken = table()
    broken["i(vkick)"][1000] = np.nan
    with pytest.raises(MeasureError):
        mb.watch_spur_rows(inputs(), broken, VDD)
    broken = table()
    broken["v(clk)"][:] = 0.0
    with pytest.raises(MeasureError):
        mb.watch_spur_rows(inputs(), broken, VDD)
