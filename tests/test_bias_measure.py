"""Bias bench arithmetic on made-up start-up and sweep tables."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import bias_measure  # noqa: E402
from measure import MeasureError, read_table  # noqa: E402

VDD = 1.2
TAU = 0.2e-6
RELEASE = 0.8e-6


def start_table(currents=None, release=RELEASE, tau=TAU):
    """Outputs that rise as 1 - exp(-(t - release) / tau), a steady supply and a settling vmid."""
    currents = currents or {name: 10e-6 for name in bias_measure.OUTPUTS}
    time = np.linspace(0, 6e-6, 6001)
    rise = np.where(time > release, 1 - np.exp(-np.clip(time - release, 0, None) / tau), 0.0)
    table = {"time": time, "v(vdd)": np.full_like(time, VDD)}
    for name, current in currents.items():
        table[f"i(vm_{name})"] = current * rise
        table[f"v(d_{name})"] = np.full_like(time, 0.42)
    table["i(vbias_meter)"] = 150e-6 * rise
    table["v(vmid)"] = VDD / 2 * rise
    table["v(vlow)"] = np.full_like(time, 0.395)
    table["v(vhigh)"] = np.full_like(time, VDD - 0.38)
    return table


def sweep_table(slopes=None, low=0.3, high=0.9):
    """Output currents of 10 uA at 0.42 V that change by slope per volt."""
    slopes = slopes or {name: 0.05 for name in bias_measure.OUTPUTS}
    vout = np.round(np.arange(low, high + 1e-9, 0.01), 6)
    table = {"v-sweep": vout}
    for name, slope in slopes.items():
        table[f"i(vc_{name})"] = 10e-6 * (1 + slope * (vout - 0.42))
    return table


def test_window_mean_of_a_ramp():
    time = np.array([0.0, 1.0, 3.0, 4.0])
    value = np.array([0.0, 1.0, 3.0, 4.0])
    assert bias_measure.window_mean(time, value, 1.0, 3.0) == pytest.approx(2.0)
    assert bias_measure.window_mean(time, value, 0.5, 1.5) == pytest.approx(1.0)
    with pytest.raises(MeasureError):
        bias_measure.window_mean(time, value, 3.0, 5.0)


def test_start_time_known_answer():
    figures = bias_measure.analyse(start_table(), sweep_table())
    expected = (RELEASE + TAU * np.log(10)) * 1e6
    assert figures["start_us"] == pytest.approx(expected, abs=0.005)
    # vmid settles into 1 mV of 0.6 V at tau ln(600)
    assert figures["vmid_settle_us"] == pytest.approx((RELEASE + TAU * np.log(600)) * 1e6, abs=0.005)
    # a start twice as slow must read so
    slow = bias_measure.analyse(start_table(tau=2 * TAU), sweep_table())
    assert slow["start_us"] == pytest.approx((RELEASE + 2 * TAU * np.log(10)) * 1e6, abs=0.005)


def test_start_time_is_the_last_entry_into_the_band():
    time = np.linspace(0, 4, 401)
    error = np.ones_like(time)
    error[time >= 1] = 0.05
    # leaves the band again from 2 to 3
    error[(time >= 2) & (time < 3)] = 0.3
    assert bias_measure.settle_time(time, error, 0.1) == pytest.approx(3.0, abs=0.01)


def test_start_time_needs_a_settled_end_and_a_start():
    time = np.linspace(0, 1, 11)
    with pytest.raises(MeasureError):
        bias_measure.settle_time(time, np.full_like(time, 0.5), 0.1)
    with pytest.raises(MeasureError):
        bias_measure.settle_time(time, np.full_like(time, 0.01), 0.1)


def test_currents_power_and_taps():
    currents = {name: (k + 5) * 1e-6 for k, name in enumerate(bias_measure.OUTPUTS)}
    figures = bias_measure.analyse(start_table(currents), sweep_table())
    for k, name in enumerate(bias_measure.OUTPUTS):
        assert figures[f"ib_{name}_ua"] == pytest.approx(k + 5, rel=1e-3)
    assert figures["power_mw"] == pytest.approx(0.18, rel=1e-3)
    assert figures["vmid_ratio"] == pytest.approx(0.5, rel=1e-3)
    assert figures["vlow_v"] == pytest.approx(0.395, rel=1e-6)
    assert figures["vhigh_v"] == pytest.approx(VDD - 0.38, rel=1e-6)
    # vlow 45 mV above 0.35 V, vhigh 30 mV below vdd - 0.35 V
    assert figures["vlow_inside_mv"] == pytest.approx(45, abs=1e-6)
    assert figures["vhigh_inside_mv"] == pytest.approx(30, abs=1e-6)


def test_taps_follow_the_supply_edge():
    # the upper edge moves with vdd, the lower one does not
    table = start_table()
    table["v(vdd)"] = np.full_like(table["time"], 1.14)
    table["v(vhigh)"] = np.full_like(table["time"], 1.14 - 0.39)
    table["v(vlow)"] = np.full_like(table["time"], 0.37)
    figures = bias_measure.analyse(table, sweep_table())
    assert figures["vhigh_inside_mv"] == pytest.approx(40, abs=1e-6)
    assert figures["vlow_inside_mv"] == pytest.approx(20, abs=1e-6)


def test_missing_tap_fails():
    for name in ("v(vlow)", "v(vhigh)"):
        table = start_table()
        del table[name]
        with pytest.raises(MeasureError):
            bias_measure.analyse(table, sweep_table())


def test_dead_bias_reads_its_leakage():
    # a bias that never starts and leaks 1 nA must read 1 nA, not a settled 10 uA
    currents = {name: 1e-9 for name in bias_measure.OUTPUTS}
    figures = bias_measure.analyse(start_table(currents), sweep_table())
    assert figures["ib_pump_ua"] == pytest.approx(1e-3, rel=1e-3)


def test_compliance_known_answer():
    # 5 % per volt, furthest point 0.9 V is 0.48 V from the diode voltage
    figures = bias_measure.analyse(start_table(), sweep_table())
    assert figures["compliance_pct"] == pytest.approx(2.4, rel=1e-3)


def test_compliance_takes_the_worst_output_in_either_order():
    names = bias_measure.OUTPUTS
    first = {name: (0.3 if name == names[0] else 0.05) for name in names}
    last = {name: (0.3 if name == names[-1] else 0.05) for name in names}
    for slopes in (first, last):
        figures = bias_measure.analyse(start_table(), sweep_table(slopes))
        assert figures["compliance_pct"] == pytest.approx(14.4, rel=1e-3)


def test_compliance_counts_a_falling_current():
    slopes = {name: -0.2 for name in bias_measure.OUTPUTS}
    figures = bias_measure.analyse(start_table(), sweep_table(slopes))
    assert figures["compliance_pct"] == pytest.approx(9.6, rel=1e-3)


def test_short_sweep_fails():
    # the old 0.8 V end must no longer pass
    with pytest.raises(MeasureError):
        bias_measure.analyse(start_table(), sweep_table(high=0.8))


def test_missing_column_fails():
    table = start_table()
    del table["i(vm_cmp)"]
    with pytest.raises(MeasureError):
        bias_measure.analyse(table, sweep_table())
    sweep = sweep_table()
    del sweep["i(vc_buf)"]
    with pytest.raises(MeasureError):
        bias_measure.analyse(start_table(), sweep)


def test_garbled_and_missing_tables_fail(tmp_path):
    path = tmp_path / "bias_start.txt"
    path.write_text(" time v(vdd)\n 0 1.2\n 1e-9 nonsense\n 2e-9 1.2\n")
    with pytest.raises(MeasureError):
        read_table(path)
    with pytest.raises(MeasureError):
        read_table(tmp_path / "absent.txt")


def test_main_without_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(MeasureError):
        bias_measure.main()
