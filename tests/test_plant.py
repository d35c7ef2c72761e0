import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests" / "cases"))
from model.plant import (COMPARATOR_DELAY, TAP_HIGH, TAP_LOW, TAP_MID, TAP_TCAP, WRONG_FIRST, Case,  # noqa: E402
                         CaseError, Plant, fit_frequency, output_spectrum, peak_reduction_db,
                         spread_figures)
import make_model_case  # noqa: E402

TT_CASE = ROOT / "tests" / "cases" / "model_tt.json"


def hand_case(**changes):
    """Every band 2.8 GHz at 0.6 V and 200 MHz/V, a 30 uA linear pump, round filter parts, taps 0.2 V from vmid.

    The up source is 1 uA stronger than the down source at vmid and 2 uA stronger at 0.2 V."""
    data = {
        "vdd_v": 1.2,
        "fref_hz": 100e6,
        "tuning": {str(band): {"vctrl_v": [0.2, 1.0], "frequency_hz": [2.72e9, 2.88e9]} for band in range(16)},
        "charge_table": {"phase_s": [-10e-9, 10e-9], "charge_c": [-300e-15, 300e-15]},
        "pump": {"up_a": 31e-6, "dn_a": 30e-6, "nominal_code": 16, "trim_step_pct": 1.5,
                 "over_vctrl": {"vctrl_v": [0.2, 0.6, 1.0], "up_a": [31e-6, 31e-6, 31e-6],
                                "dn_a": [29e-6, 30e-6, 30e-6]}},
        "filter": {"r1_ohm": 20e3, "c1_f": 60e-12, "c2_f": 3e-12, "leakage_a": 0.0},
        "divider_delay_s": 0.5e-9,
        "window": {"vlow_v": 0.4, "vhigh_v": 0.8},
        "comparator": {"kickback_c": 0.0},
    }
    data.update(changes)
    return data


def running(data=None, **knobs):
    """A plant with the chain running, the pump on and the filter free at vmid."""
    plant = Plant(Case.from_dict(data or hand_case()), **knobs)
    plant.vctrl = plant.vc1 = 0.6
    plant.drive(preset=False, sync=False, pump_en=True, p=12)
    return plant


# divider

def test_divider_period_is_16_plus_p_cycles_after_the_release():
    plant = Plant(Case.from_dict(hand_case()))
    assert plant.next_fb() == math.inf                       # held in reset's sync
    plant.advance(100e-9)
    plant.drive(sync=False, p=12)                            # 28 cycles at 2.8 GHz are 10 ns
    assert plant.next_fb() == pytest.approx(110.5e-9, abs=1e-15)
    assert plant.fb_edge() == pytest.approx(110.5e-9, abs=1e-15)
    assert plant.next_fb() == pytest.approx(120.5e-9, abs=1e-15)
    plant.fb_edge(p=13)                                      # this edge starts a period of 29 cycles
    assert plant.next_fb() - 120.5e-9 == pytest.approx(29 / 2.8e9, abs=1e-15)


def test_sync_holds_the_chain_and_fb():
    plant = running()
    plant.fb_edge()
    plant.drive(sync=True)
    assert plant.next_fb() == math.inf
    plant.advance(50e-9)
    plant.drive(sync=False, p=0)
    assert plant.next_fb() == pytest.approx(50e-9 + 16 / 2.8e9 + 0.5e-9, abs=1e-15)


def test_oscillator_follows_its_band_and_the_knobs():
    data = hand_case()
    data["tuning"]["3"] = {"vctrl_v": [0.2, 0.6, 1.0], "frequency_hz": [2.5e9, 2.6e9, 2.9e9]}
    plant = Plant(Case.from_dict(data), tuning_scale=0.9)
    plant.drive(band=3)
    assert plant.frequency() == pytest.approx(0.9 * 2.6e9, rel=1e-12)
    plant.pin(1.2)                                           # beyond the table, along its end segment
    assert plant.frequency() == pytest.approx(0.9 * (2.9e9 + 0.2 * 300e6 / 0.4), rel=1e-12)
    plant.advance(10e-9)
    assert plant.cycles == pytest.approx(10e-9 * 0.9 * 3.05e9, rel=1e-9)


# detector, pump and filter

def test_charge_step_against_r1_c1_c2_by_hand():
    # Ref leads fb by 1 ns: q = 30 uA x 1 ns = 30 fC lands on C2 = 3 pF, so vctrl jumps 10 mV.
    # It shares with C1 through R1 with tau = R1 C1 C2 / (C1 + C2) = 20k x 60p x 3p / 63p = 57.143 ns,
    # and settles at q / (C1 + C2) = 30 fC / 63 pF = 0.47619 mV.
    plant = running()
    plant.advance(1e-9)
    plant.detect("ref", 1e-9)
    plant.advance(2e-9)
    plant.detect("fb", 2e-9)
    assert plant.vctrl - 0.6 == pytest.approx(10e-3, rel=1e-9)
    plant.advance(2e-9 + 57.142857e-9)
    settled = 30e-15 / 63e-12
    assert plant.vctrl - 0.6 == pytest.approx(settled + (10e-3 - settled) / math.e, rel=1e-6)
    plant.advance(3e-6)
    assert plant.vctrl - 0.6 == pytest.approx(settled, rel=1e-6)
    assert plant.vc1 - 0.6 == pytest.approx(settled, rel=1e-6)


def test_fb_leading_pulls_vctrl_down_and_the_code_scales_the_up_side():
    plant = running()
    plant.detect("fb", 0.0)
    plant.advance(0.5e-9)
    plant.detect("ref", 0.5e-9)
    assert plant.vctrl - 0.6 == pytest.approx(-15e-15 / 3e-12, rel=1e-9)
    plant.drive(trim=18)                                     # up 3 % stronger over the overlap
    assert plant.charge(0.0) == pytest.approx(31e-6 * 0.03 * 0.2e-9, rel=1e-9)


def test_pump_off_preset_and_force_move_nothing_but_the_static_charge():
    plant = running()
    plant.drive(pump_en=False)
    plant.detect("ref", 0.0)
    plant.detect("fb", 1e-9)
    assert plant.vctrl == 0.6
    plant.drive(pump_en=True, preset=True)
    plant.detect("ref", 2e-9)
    plant.detect("fb", 3e-9)
    assert plant.control_voltage() == 0.6
    plant.drive(preset=False, force_pfd=True)
    plant.ref_edge(4e-9)
    plant.fb_edge()
    assert plant.vctrl - 0.6 == pytest.approx(0.0, abs=1e-12)   # the hand case's table passes through 0


def test_preset_ties_vctrl_to_vmid_and_c1_follows_through_r1():
    plant = Plant(Case.from_dict(hand_case()))
    assert plant.control_voltage() == 0.6
    plant.advance(20e3 * 60e-12)                             # one R1 C1
    assert plant.vc1 == pytest.approx(0.6 * (1 - 1 / math.e), rel=1e-9)


# trim capacitor

def test_trim_capacitor_drifts_by_the_net_charge_at_zero_error():
    # The hand case's sweep passes through 0 at vmid and code 16. Code 18 makes up 3 % stronger:
    # 0.93 uA x 0.2 ns / 0.5 pF = 0.372 mV a cycle. At 0.2 V the down source is 1 uA weaker, which
    # adds 1 uA x 0.2 ns / 0.5 pF = 0.4 mV a cycle.
    plant = running()
    plant.drive(force_pfd=True, trim_mode=True)
    for cycle in range(1, 4):
        plant.ref_edge(cycle * 10e-9)
    assert plant.tcap - 0.6 == pytest.approx(0.0, abs=1e-12)
    plant.drive(trim=18)
    plant.ref_edge(40e-9)
    assert plant.tcap - 0.6 == pytest.approx(0.372e-3, rel=1e-6)
    plant.mismatch = -1e-6                                   # the knob adds to the up side
    plant.ref_edge(50e-9)
    assert plant.tcap - 0.6 == pytest.approx(2 * 0.372e-3 - 0.4e-3, rel=1e-6)

    plant.mismatch = 0.0
    plant.drive(trim=16, trim_mode=False)
    plant.pin(0.2)
    plant.drive(trim_mode=True)
    assert plant.tcap == 0.2                                 # held at vctrl until the integration
    plant.ref_edge(60e-9)
    assert plant.tcap - 0.2 == pytest.approx(0.4e-3, rel=1e-6)


def test_net_charge_at_zero_error_follows_vctrl_and_code():
    plant = running()
    assert plant.zero_charge(0.6) == pytest.approx(0.0, abs=1e-21)
    assert plant.zero_charge(0.4) == pytest.approx(0.5e-6 * 0.2e-9, rel=1e-9)
    assert plant.zero_charge(0.1) == pytest.approx(1e-6 * 0.2e-9, rel=1e-9)     # held beyond the table
    plant.drive(trim=14)
    assert plant.zero_charge(0.6) == pytest.approx(-31e-6 * 0.03 * 0.2e-9, rel=1e-9)
    # in the loop the same offset adds to the sweep at vctrl
    plant.pin(0.45)
    plant.drive(trim=16)
    assert plant.charge(1e-9) == pytest.approx(30e-15 + 0.5e-6 * 0.2e-9, rel=1e-9)


def test_trim_capacitor_needs_the_pump():
    plant = running()
    plant.drive(pump_en=False, force_pfd=True, trim_mode=True)
    plant.ref_edge(10e-9)
    assert plant.tcap == 0.6


# comparator

def decisions(plant, count=2):
    return [plant.decide() for _ in range(count)]


def test_comparator_taps_after_their_first_decision():
    plant = running()
    plant.pin(0.45)
    for tap, expected in [(TAP_LOW, True), (TAP_HIGH, False), (TAP_MID, False)]:
        plant.drive(tap=tap)
        assert decisions(plant, 3)[1:] == [expected, expected]
    plant.pin(0.9)
    assert decisions(plant, 2) == [True, True]               # no tap change, so no wrong decision
    plant.drive(tap=TAP_HIGH)
    assert decisions(plant)[1] is True
    plant.drive(tap=TAP_TCAP, force_pfd=True, trim_mode=True, trim=17)
    plant.ref_edge(10e-9)                                    # tcap 0.19 mV above vctrl
    assert decisions(plant)[1] is True
    plant.drive(trim=0)
    for cycle in range(2, 6):
        plant.ref_edge(cycle * 10e-9)
    assert decisions(plant)[1] is False
    assert COMPARATOR_DELAY == 1.5e-9


def test_window_taps_come_from_the_case_or_the_knob():
    plant = running()
    assert (plant.vlow, plant.vhigh) == (0.4, 0.8)
    for voltage, low, high in [(0.39, False, False), (0.41, True, False), (0.79, True, False), (0.81, True, True)]:
        plant.pin(voltage)
        plant.drive(tap=TAP_LOW)
        assert decisions(plant, 3)[1:] == [low, low]
        plant.drive(tap=TAP_HIGH)
        assert decisions(plant, 3)[1:] == [high, high]
    assert (running(window=(0.3, 0.9)).vlow, running(window=(0.3, 0.9)).vhigh) == (0.3, 0.9)


@pytest.mark.parametrize("offset, expected", [(2e-3, False), (-2e-3, True)])
def test_comparator_offset_moves_every_tap(offset, expected):
    plant = running(offset=offset)
    plant.pin(0.401)
    plant.drive(tap=TAP_LOW)
    assert decisions(plant, 3)[1:] == [expected, expected]


def test_window_decisions_draw_the_kickback_from_vctrl():
    data = hand_case(comparator={"kickback_c": 3e-15})
    plant = running(data)
    plant.drive(tap=TAP_LOW)
    decisions(plant, 2)
    assert plant.vctrl - 0.6 == pytest.approx(-2e-3, rel=1e-9)     # 2 x 3 fC on 3 pF
    plant.drive(tap=TAP_TCAP, force_pfd=True)
    decisions(plant, 2)
    assert plant.vctrl - 0.6 == pytest.approx(-2e-3, rel=1e-9)


def test_pump_stops_at_the_rails():
    plant = running()
    plant.detect("fb", 0.0)
    plant.advance(2e-6)
    plant.detect("ref", 2e-6)                                # 60 pC of down current
    assert plant.vctrl == 0.0
    plant.drive(force_pfd=True, trim_mode=True, trim=31)
    for cycle in range(1, 2000):
        plant.ref_edge(2e-6 + cycle * 10e-9)
    assert plant.tcap == 1.2


def test_rescale_moves_every_band_while_running():
    plant = running()
    before = plant.frequency()
    plant.rescale(1.01)
    assert plant.frequency() == pytest.approx(1.01 * before, rel=1e-12)
    with pytest.raises(ValueError):
        plant.rescale(0.0)


def test_temperature_drift_moves_every_band():
    plant = running(drift=-30e-6)
    before = plant.frequency()
    plant.set_temperature(100.0)
    assert plant.frequency() == pytest.approx(before * (1 - 3e-3), rel=1e-12)
    plant.set_temperature(-40.0)
    assert plant.frequency() == pytest.approx(before * (1 + 1.2e-3), rel=1e-12)
    with pytest.raises(ValueError):
        plant.set_temperature(math.nan)


def test_first_decision_after_a_tap_change_is_wrong_five_times_in_eight():
    plant = running(seed=3)
    plant.pin(0.45)
    wrong = 0
    trials = 4000
    for trial in range(trials):
        plant.drive(tap=TAP_LOW if trial % 2 else TAP_HIGH)
        first, second = decisions(plant)
        assert second is (trial % 2 == 1)
        wrong += first != second
    assert WRONG_FIRST == 5 / 8
    assert wrong / trials == pytest.approx(5 / 8, abs=0.025)


def test_comparator_is_repeatable_from_its_seed():
    def run(seed):
        plant = running(seed=seed)
        plant.pin(0.45)
        out = []
        for trial in range(200):
            plant.drive(tap=TAP_LOW if trial % 2 else TAP_HIGH)
            out.append(plant.decide())
        return out
    assert run(5) == run(5)
    assert run(5) != run(6)


# case files

def test_committed_case_loads_and_says_how_it_was_made():
    case = Case.load(TT_CASE)
    data = json.loads(TT_CASE.read_text())
    assert data["generated"].startswith("Generated by tests/cases/make_model_case.py")
    assert data["corner"] == "tt"
    assert case.c2 == pytest.approx(data["filter"]["c2_drawn_f"] + data["filter"]["control_input_f"]
                                    + data["filter"]["vctrl_wires_f"], rel=1e-12)
    # band 0 is the fastest, and the middle band reaches 2.8 GHz inside the window
    assert case.tunings[0](0.6) > case.tunings[15](0.6)
    assert min(case.tunings[band](0.6) for band in range(16)) < 2.8e9 < max(case.tunings[band](0.6)
                                                                            for band in range(16))


def test_generator_writes_a_case_the_plant_loads(tmp_path):
    inputs = {
        "corner": "ff", "vdd_v": 1.2, "fref_hz": 100e6,
        "tuning": {str(band): {"vctrl_v": [0.35, 0.85], "frequency_hz": [2.7e9 - band, 2.9e9 - band]}
                   for band in range(16)},
        "lock_points": [{"target": 2.73e9, "capacitance": 1e-12, "leakage": 1e-9},
                        {"target": 2.80e9, "capacitance": 2e-12, "leakage": 2e-9}],
        "charge_table": {"phase_s": [-1e-9, 1e-9], "charge_c": [-3e-14, 3e-14]},
        "pump_a": [{"side": "up", "vout_v": 0.6, "code": 16, "current_a": 31e-6},
                   {"side": "dn", "vout_v": 0.6, "code": 16, "current_a": 30e-6},
                   {"side": "up", "vout_v": 0.35, "code": 16, "current_a": 33e-6}],
        "trim_step_pct": 1.5, "r1_ohm": 2e4, "c1_f": 5.6e-11, "c2_drawn_f": 2e-12, "vctrl_wires_f": 3e-14,
        "divider_delay_s": 7e-10,
    }
    source = tmp_path / "run" / "model_inputs.json"
    source.parent.mkdir()
    source.write_text(json.dumps(inputs))
    bias, comparator = write_figures(tmp_path)
    target = make_model_case.main([str(source), str(bias), str(comparator), "--folder", str(tmp_path)])
    assert target == tmp_path / "model_ff.json"
    case = Case.load(target)
    assert (case.up, case.dn, case.leakage) == (31e-6, 30e-6, 2e-9)
    assert case.c2 == pytest.approx(4.03e-12, rel=1e-12)
    assert (case.vlow, case.vhigh) == pytest.approx((0.39, 0.81), rel=1e-12)
    assert case.kickback == pytest.approx(0.02e-15, rel=1e-12)
    # only 0.6 V has both sources
    assert case.pump_vctrl.tolist() == [0.6] and case.up_table.tolist() == [31e-6]
    written = json.loads(target.read_text())
    assert str(source.parent) in written["generated"]
    assert str(bias) in written["window"]["source"]


def write_figures(folder, bias_lines=None, comparator_lines=None):
    bias = folder / "bias_post.log"
    comparator = folder / "comparator_run.log"
    bias.write_text("\n".join(bias_lines or ["vmid_ratio = 0.5", "vlow_v = 0.39", "vhigh_v = 0.81"]) + "\n")
    comparator.write_text("\n".join(comparator_lines or ["kickback_fc = 0.5", "kickback_net_fc = 0.02"]) + "\n")
    return bias, comparator


@pytest.mark.parametrize("bias_lines", [
    ["vlow_v = 0.39"],                                   # a tap missing
    ["vlow_v = 0.39", "vhigh_v = 0.81", "vhigh_v = 0.81"],  # a tap twice
    ["vlow_v = 0.81", "vhigh_v = 0.39"],                 # taps swapped
    ["vlow_v = low", "vhigh_v = 0.81"],                  # garbled
    ["vlow_v = 0.39", "vhigh_v = 1.5"],                  # a tap beyond the supply
])
def test_generator_refuses_taps_it_cannot_read(tmp_path, bias_lines):
    bias, _ = write_figures(tmp_path, bias_lines=bias_lines)
    with pytest.raises(ValueError):
        make_model_case.window_taps(make_model_case.read_figures(bias, ("vlow_v", "vhigh_v")), 1.2, bias)


def test_generator_refuses_a_comparator_log_without_its_figure(tmp_path):
    _, comparator = write_figures(tmp_path, comparator_lines=["kickback_fc = 0.5"])
    with pytest.raises(ValueError, match="kickback_net_fc"):
        make_model_case.read_figures(comparator, ("kickback_net_fc",))


def test_committed_cases_carry_the_bias_taps_inside_the_window():
    for corner in ("tt", "slow", "fast"):
        data = json.loads((ROOT / "tests" / "cases" / f"model_{corner}.json").read_text())
        case = Case.from_dict(data)
        assert "bias bench" in data["window"]["source"] and "comparator bench" in data["comparator"]["source"]
        assert 0.3 * case.vdd < case.vlow < 0.35 * case.vdd and 0.65 * case.vdd < case.vhigh < 0.7 * case.vdd


def test_missing_case_raises(tmp_path):
    with pytest.raises(CaseError, match="cannot read"):
        Case.load(tmp_path / "model_xx.json")


@pytest.mark.parametrize("garble", [
    lambda text: text[: len(text) // 2],                                      # cut short
    lambda text: text.replace('"c1_f"', '"c1"'),                              # key missing
    lambda text: text.replace('"up_a": 2', '"up_a": -2').replace('"up_a": 3', '"up_a": -3'),  # negative current
    lambda text: text.replace('"15": {', '"16": {'),                          # a band lost
    lambda text: text.replace('"divider_delay_s": 7', '"divider_delay_s": 7e9 + 7'),
])
def test_garbled_case_raises(tmp_path, garble):
    text = TT_CASE.read_text()
    garbled = garble(text)
    assert garbled != text
    path = tmp_path / "model_tt.json"
    path.write_text(garbled)
    with pytest.raises(CaseError):
        Case.load(path)


def test_tuning_that_does_not_rise_raises():
    data = hand_case()
    data["tuning"]["5"]["vctrl_v"] = [1.0, 0.2]
    with pytest.raises(ValueError):
        Case.from_dict(data)


# frequency read-out

def test_fit_frequency_of_a_count_with_a_ripple():
    times = [k * 10e-9 for k in range(1000)]
    cycles = [28.1 * k + 0.7 * ((-1) ** k) for k in range(1000)]
    assert fit_frequency(times, cycles) == pytest.approx(2.81e9, rel=1e-6)


@pytest.mark.parametrize("slope", [2.8e9, -2.8e9])
def test_fit_frequency_keeps_the_sign_of_a_ramp(slope):
    times = [k * 10e-9 for k in range(100)]
    cycles = [5e3 + slope * time for time in times]
    assert fit_frequency(times, cycles) == pytest.approx(slope, rel=1e-9)


@pytest.mark.parametrize("times, cycles", [
    ([], []),
    ([0.0, 10e-9], [0.0, 28.0]),                                              # one period
    ([0.0, 10e-9, math.nan], [0.0, 28.0, 56.0]),
    ([0.0, 10e-9, 20e-9], [0.0, math.inf, 56.0]),
])
def test_fit_frequency_of_too_few_or_garbled_samples_raises(times, cycles):
    with pytest.raises(ValueError):
        fit_frequency(times, cycles)


# spread read-out

EDGE = 10e-9


def down_spread(deviation, rate, periods=3.0, ripple=0.0, top=2.8e9):
    """(time, count, frequency) at each reference edge of a down-spread triangle from TOP.

    RIPPLE (Hz) scales the error of a MASH 1-1 fed with the ratio's fraction, as the loop passes it on."""
    samples, count = [], 0.0
    first = second = 0.0
    carry_before = 0
    for k in range(round(periods / rate / EDGE)):
        time = k * EDGE
        phase = time * rate % 1
        frequency = top - 2 * deviation * min(phase, 1 - phase)

        fraction = frequency / 100e6 % 1
        first += fraction
        carry = first >= 1
        first -= carry
        second += first
        carry_second = second >= 1
        second -= carry_second
        frequency += ripple * (carry + carry_second - carry_before - fraction)
        carry_before = carry_second

        count += frequency * EDGE
        samples.append((time, count, frequency))
    return samples


def test_spread_figures_of_the_nominal_spread_with_a_ripple():
    deviation, rate = spread_figures(down_spread(14e6, 31.5e3, ripple=0.2e6))
    assert deviation == pytest.approx(14e6, rel=0.01)
    assert rate == pytest.approx(31.5e3, rel=0.01)


def test_spread_figures_of_half_the_deviation_at_twice_the_rate():
    deviation, rate = spread_figures(down_spread(7e6, 63e3, ripple=0.2e6))
    assert deviation == pytest.approx(7e6, rel=0.01)
    assert rate == pytest.approx(63e3, rel=0.01)


@pytest.mark.parametrize("deviation, rate", [(14e6, 31.5e3), (7e6, 63e3)])
def test_spread_average_is_put_back_on_a_clean_triangle(deviation, rate):
    # the average over 32 edges alone would read 1.0 % and 2.0 % low here
    measured_deviation, measured_rate = spread_figures(down_spread(deviation, rate))
    assert measured_deviation == pytest.approx(deviation, rel=1e-3)
    assert measured_rate == pytest.approx(rate, rel=1e-3)


def with_nan(samples, column):
    samples = list(samples)
    row = list(samples[len(samples) // 2])
    row[column] = math.nan
    samples[len(samples) // 2] = tuple(row)
    return samples


@pytest.mark.parametrize("samples", [
    lambda: [],
    lambda: down_spread(14e6, 31.5e3, periods=1.0),
    lambda: down_spread(14e6, 31.5e3, periods=1.9),
    lambda: with_nan(down_spread(14e6, 31.5e3), 2),
    lambda: with_nan(down_spread(14e6, 31.5e3), 0),
], ids=["empty", "one_period", "short_of_two", "nan_frequency", "nan_time"])
def test_spread_figures_of_short_or_garbled_samples_raise(samples):
    with pytest.raises(ValueError):
        spread_figures(samples())


def test_peak_reduction_of_a_carrier_is_nil():
    samples = [(k * EDGE, 2.8e9 * k * EDGE, 2.8e9) for k in range(6000)]
    assert peak_reduction_db(samples) == pytest.approx(0.0, abs=0.05)


@pytest.mark.parametrize("deviation, expected", [(14e6, 10 * math.log10(14)), (7e6, 10 * math.log10(7))])
def test_peak_reduction_of_a_triangle_is_its_span_in_bandwidths(deviation, expected):
    # A triangle spreads the power evenly over its deviation, so a 1 MHz bandwidth holds 1 / 14 of it
    # at 14 MHz and 1 / 7 at 7 MHz, less at the turning points.
    reduction = peak_reduction_db(down_spread(deviation, 31.5e3, ripple=0.2e6))
    assert reduction == pytest.approx(expected, abs=1.5)


@pytest.mark.parametrize("samples", [
    lambda: [],
    lambda: down_spread(14e6, 31.5e3)[:500],
    lambda: with_nan(down_spread(14e6, 31.5e3), 1),
    lambda: [(time * (1 + (index % 2) * 0.01), count, frequency)
             for index, (time, count, frequency) in enumerate(down_spread(14e6, 31.5e3))],
])
def test_peak_reduction_of_short_garbled_or_uneven_samples_raises(samples):
    with pytest.raises(ValueError):
        peak_reduction_db(samples())


def test_spectrum_of_a_lopsided_two_level_frequency_peaks_on_the_side_it_dwells():
    # three quarters of the time 2 MHz above the mean and a quarter 6 MHz below: the larger line is at +2 MHz
    samples, count = [], 0.0
    for k in range(20000):
        high = (k // 250) % 4 != 3
        frequency = 2.8e9 + (2e6 if high else -6e6)
        samples.append((k * EDGE, count, frequency))
        count += frequency * EDGE
    offsets, powers = output_spectrum(samples)
    assert offsets[np.argmax(powers)] == pytest.approx(2e6, abs=0.1e6)
    assert np.all(np.diff(offsets) > 0)


def test_spectrum_of_a_carrier_holds_its_power_at_zero_offset():
    samples = [(k * EDGE, 2.8e9 * k * EDGE, 2.8e9) for k in range(6000)]
    offsets, powers = output_spectrum(samples)
    assert offsets[np.argmax(powers)] == pytest.approx(0.0, abs=0.05e6)
    assert np.max(powers) == pytest.approx(1.0, rel=0.02)


def test_extra_delay_moves_fb_edges_by_itself():
    plain, delayed = running(), running(extra_delay=5e-9)
    assert delayed.next_fb() - plain.next_fb() == pytest.approx(5e-9, abs=1e-15)
    first = plain.fb_edge(p=12)
    assert delayed.fb_edge(p=12) - first == pytest.approx(5e-9, abs=1e-15)


@pytest.mark.parametrize("extra", [-1e-9, math.nan])
def test_extra_delay_that_is_negative_or_not_a_number_raises(extra):
    with pytest.raises(ValueError):
        running(extra_delay=extra)
