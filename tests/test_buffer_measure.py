"""Output buffer arithmetic on made-up tables of known duty, period and input capacitance."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import buffer_measure  # noqa: E402
from measure import MeasureError  # noqa: E402

VDD = 1.2
FREQUENCY = 2.87e9
STEP = 1e-12


def make_table(duty=0.4, frequency=FREQUENCY, cin=15e-15, swallowed=(), off=5e-6, on=1.2e-3):
    """An output square wave of the given duty with 10 ps edges, a tank sine, an input current of
    cin dv/dt, and a supply current of off before 2 ns and on after it."""
    time = np.arange(0, 300e-9, STEP)
    phase = (time * frequency) % 1.0
    cycle = np.floor(time * frequency)
    edge = 10e-12 * frequency
    out = np.clip(np.minimum(phase, duty - phase) / edge + 0.5, 0, 1)
    for index in swallowed:
        out[cycle == index] = 0.0
    tank = VDD + 0.25 * np.sin(2 * np.pi * frequency * time)
    inp = VDD + 0.2 * np.sin(2 * np.pi * frequency * time + 0.3)
    current = cin * 0.2 * 2 * np.pi * frequency * np.cos(2 * np.pi * frequency * time + 0.3)
    return {
        "time": time,
        "v(vdd)": np.full_like(time, VDD),
        "i(vsupply)": -np.where(time < 2e-9, off, on),
        "v(out)": VDD * out,
        "v(tankp)": tank,
        "v(inp)": inp,
        "i(vsenseinp)": current,
    }


def test_duty_known_answer_and_not_its_complement():
    low = buffer_measure.analyse(make_table(duty=0.4))
    assert low["duty_pct"] == pytest.approx(40.0, abs=0.3)
    high = buffer_measure.analyse(make_table(duty=0.6))
    assert high["duty_pct"] == pytest.approx(60.0, abs=0.3)


def test_tank_frequency_and_whole_periods():
    figures = buffer_measure.analyse(make_table(frequency=3.03e9))
    assert figures["tank_ghz"] == pytest.approx(3.03, rel=1e-4)
    assert figures["wrong_periods"] == 0


def test_swallowed_pulses_are_counted():
    # one pulse lost after the settled point, and one before it that must not count
    figures = buffer_measure.analyse(make_table(swallowed=(100, 800)))
    assert figures["wrong_periods"] == 1
    figures = buffer_measure.analyse(make_table(swallowed=(800, 820)))
    assert figures["wrong_periods"] == 2


def test_supply_currents():
    figures = buffer_measure.analyse(make_table(off=5e-6, on=1.2e-3))
    assert figures["off_ua"] == pytest.approx(5.0, rel=1e-6)
    assert figures["power_mw"] == pytest.approx(1.44, rel=1e-6)


def test_input_capacitance_known_answer_and_sign():
    figures = buffer_measure.analyse(make_table(cin=15e-15))
    assert figures["cin_ff"] == pytest.approx(15.0, rel=0.01)
    figures = buffer_measure.analyse(make_table(cin=-30e-15))
    assert figures["cin_ff"] == pytest.approx(-30.0, rel=0.01)


def test_stopped_output_fails():
    table = make_table()
    table["v(out)"] = np.where(table["time"] < 260e-9, table["v(out)"], 0.0)
    with pytest.raises(MeasureError):
        buffer_measure.analyse(table)


def test_missing_column_fails():
    for name in ("v(out)", "v(tankp)", "i(vsupply)", "i(vsenseinp)"):
        table = make_table()
        del table[name]
        with pytest.raises(MeasureError):
            buffer_measure.analyse(table)


def test_main_without_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(MeasureError):
        buffer_measure.main()
