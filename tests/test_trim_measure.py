"""Trim figures on made-up waveforms with known answers."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import trim  # noqa: E402
import trim_measure as tm  # noqa: E402
from measure import MeasureError  # noqa: E402

VDD = 1.2
PERIOD = 10e-9
STEP = 10e-12


def bit_waves(time, schedule):
    """Trim bits for a list of (from time, code)."""
    bits = [np.zeros_like(time) for _ in range(tm.CODE_BITS)]
    for start, code in schedule:
        for weight in range(tm.CODE_BITS):
            bits[weight] = np.where(time >= start, VDD * ((code >> weight) & 1), bits[weight])
    return bits


def search_waves(codes, drift_per_code, balance, cycles=32, preset=3):
    """trim_mode high for cycles + 2 periods per code, tcap ramping by (code - balance) times the
    drift per code over each 32 cycles and back at vmid between."""
    length = (cycles + 2 + preset) * PERIOD
    time = np.arange(0.0, length * (len(codes) + 1), STEP)
    mode = np.zeros_like(time)
    tcap = np.full_like(time, VDD / 2)
    schedule = []
    for index, code in enumerate(codes):
        rise = 20.5e-9 + index * length
        fall = rise + (cycles + 1) * PERIOD
        inside = (time >= rise) & (time < fall)
        mode[inside] = VDD
        slope = (code - balance) * drift_per_code / (cycles * PERIOD)
        tcap[inside] += slope * (time[inside] - rise)
        schedule.append((rise - 5e-9, code))
    return time, mode, tcap, bit_waves(time, schedule)


def test_integrations_and_drift_per_code():
    time, mode, tcap, bits = search_waves([16, 17, 18, 19], 5.5e-3, 18.6)
    codes, drifts = tm.integrations(time, mode, tcap, bits, VDD, PERIOD)
    assert list(codes) == [16, 17, 18, 19]
    assert drifts == pytest.approx((np.array([16, 17, 18, 19]) - 18.6) * 5.5e-3, abs=2e-5)
    assert tm.drift_per_code(codes, drifts) == pytest.approx(5.5e-3, rel=1e-3)


def test_drift_per_code_going_down():
    time, mode, tcap, bits = search_waves([16, 15, 14], 5.5e-3, 14.5)
    codes, drifts = tm.integrations(time, mode, tcap, bits, VDD, PERIOD)
    assert list(codes) == [16, 15, 14]
    assert drifts[0] > 0 > drifts[-1]
    assert tm.drift_per_code(codes, drifts) == pytest.approx(5.5e-3, rel=1e-3)


def test_short_integration_raises():
    time, mode, tcap, bits = search_waves([16, 17], 5.5e-3, 16.5, cycles=20)
    with pytest.raises(MeasureError):
        tm.integrations(time, mode, tcap, bits, VDD, PERIOD)


def test_no_integration_raises():
    time, _, tcap, bits = search_waves([16, 17], 5.5e-3, 16.5)
    with pytest.raises(MeasureError):
        tm.integrations(time, np.zeros_like(time), tcap, bits, VDD, PERIOD)


def test_one_code_gives_no_drift_per_code():
    with pytest.raises(MeasureError):
        tm.drift_per_code([16, 16], [1e-3, 1.1e-3])


def test_code_at_reads_each_bit_and_rejects_a_mid_level():
    time = np.arange(0.0, 40e-9, STEP)
    bits = bit_waves(time, [(0.0, 16), (20e-9, 11)])
    assert tm.code_at(time, bits, VDD, 10e-9) == 16
    assert tm.code_at(time, bits, VDD, 30e-9) == 11
    bits[2] = np.full_like(time, VDD / 2)
    with pytest.raises(MeasureError):
        tm.code_at(time, bits, VDD, 30e-9)


def edge_wave(time, rises, ramp=50e-12):
    wave = np.zeros_like(time)
    for rise in rises:
        wave = np.maximum(wave, np.clip((time - rise) / ramp, 0, 1) * (time < rise + 4e-9))
    return VDD * wave


def test_edge_phases_signed():
    time = np.arange(0.0, 60e-9, 1e-12)
    refs = np.array([10e-9, 20e-9, 30e-9, 40e-9])
    offsets = np.array([-30e-12, -10e-12, 10e-12, 30e-12])
    phases = tm.edge_phases(time, edge_wave(time, refs), edge_wave(time, refs + offsets), VDD / 2, refs)
    assert phases == pytest.approx(offsets, abs=0.5e-12)


def test_missing_fb_edge_raises():
    time = np.arange(0.0, 60e-9, 1e-12)
    refs = np.array([10e-9, 20e-9, 30e-9])
    with pytest.raises(MeasureError):
        tm.edge_phases(time, edge_wave(time, refs), edge_wave(time, refs[:2]), VDD / 2, refs)


@pytest.mark.parametrize("static", [-17e-12, 23e-12])
def test_zero_charge_phase_known_answer(static):
    icp = 30e-6
    phases = np.array([-30e-12, -10e-12, 10e-12, 30e-12])
    error, slope = tm.zero_charge_phase(phases, icp * (phases - static))
    assert error == pytest.approx(static, abs=1e-15)
    assert slope == pytest.approx(icp)


def test_charge_falling_with_phase_raises():
    phases = np.array([-30e-12, -10e-12, 10e-12, 30e-12])
    with pytest.raises(MeasureError):
        tm.zero_charge_phase(phases, -30e-6 * phases)


@pytest.mark.parametrize("values", [[3e-12, -25e-12, 10e-12], [-25e-12, 10e-12, 3e-12], [10e-12, 3e-12, -25e-12]])
def test_worst_magnitude_in_any_order(values):
    assert tm.worst_magnitude(values) == pytest.approx(25e-12)


def test_worst_of_nothing_raises():
    with pytest.raises(MeasureError):
        tm.worst_magnitude([])
    with pytest.raises(MeasureError):
        tm.worst_magnitude([1.0, np.nan])


def test_patterns_measure_every_offset_at_every_level():
    for cycles, levels in ((trim.before_pattern(), 1), (trim.after_pattern(), len(trim.LEVEL_NAMES))):
        measured = [(level, offset) for level, offset, flag in cycles if flag]
        assert len(measured) == levels * len(trim.OFFSETS)
        for level in range(levels):
            assert sorted(offset for at, offset in measured if at == level) == sorted(trim.OFFSETS)
        # every level opens with unmeasured cycles at zero phase
        for index, (level, offset, flag) in enumerate(cycles):
            if index == 0 or cycles[index - 1][0] != level:
                assert not flag and offset == 0


def test_window_pattern_lies_beyond_the_longest_trim():
    assert trim.after_first_edge() > trim.longest_trim_end()
    assert (trim.after_first_edge() - trim.FIRST_EDGE) / trim.PERIOD == pytest.approx(
        round((trim.after_first_edge() - trim.FIRST_EDGE) / trim.PERIOD), abs=1e-9)
    assert trim.longest_stop() > trim.longest_trim_end() + len(trim.after_pattern()) * trim.PERIOD


def test_levels_come_back_to_the_lowest_lock_point():
    points = trim.level_points(VDD)
    assert points[0][1] == pytest.approx(0.35)
    assert points[-1][1] == pytest.approx(0.35)
    assert {round(value, 4) for _, value in points} == {0.35, 0.6, 0.85}
    assert min(when for when, value in points if value != pytest.approx(0.35)) > trim.longest_trim_end()


def test_shift_line_read_once():
    assert trim.shift_from_log("x\ntrim_shift_ns = 4.2e+03\n") == pytest.approx(4.2e-6)
    with pytest.raises(MeasureError):
        trim.shift_from_log("no shift here\n")
    with pytest.raises(MeasureError):
        trim.shift_from_log("trim_shift_ns = 1\ntrim_shift_ns = 2\n")


def test_shifted_pwl_holds_its_last_level():
    text = trim.shifted_pwl([(0.0, 0.6), (10e-9, 0.6), (11e-9, 0.35)])
    values = [float(word) for word in text.split("v(shift),", 1)[1].rstrip(")").split(",")]
    times, levels = values[0::2], values[1::2]
    assert times == sorted(times)
    assert levels[-1] == levels[-2] == pytest.approx(0.35)
    assert times[-1] - times[-2] >= 1e6
