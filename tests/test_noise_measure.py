import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import noise  # noqa: E402
import noise_measure as nm  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
F0 = 2.8e9


# spectra

def test_integrate_white_and_flicker():
    f = np.geomspace(1e3, 1e9, 61)
    assert nm.integrate(f, np.full_like(f, 2e-18), 1e4, 1e6) == pytest.approx(2e-18 * (1e6 - 1e4), rel=1e-3)
    assert nm.integrate(f, 3e-12 / f, 1e4, 1e6) == pytest.approx(3e-12 * math.log(100), rel=1e-3)


def test_integrate_refuses_bad_input():
    f = np.geomspace(1e3, 1e9, 61)
    with pytest.raises(MeasureError):
        nm.integrate(f[::-1], np.ones_like(f))
    with pytest.raises(MeasureError):
        nm.integrate(f, np.ones_like(f), 1e2, 1e6)
    with pytest.raises(MeasureError):
        nm.integrate(f, np.where(f > 1e6, np.nan, 1.0))


def test_white_flicker_fit():
    f = np.geomspace(1e3, 1e8, 51)
    white, flicker = nm.fit_white_flicker(f, 4e-24 + 2e-18 / f)
    assert white == pytest.approx(4e-24, rel=1e-6)
    assert flicker == pytest.approx(2e-18, rel=1e-6)
    assert nm.fit_white_flicker(f, np.full_like(f, 1e-24)) == pytest.approx((1e-24, 0.0), abs=1e-30)


def test_time_weighted():
    on, off = np.array([1.0, 2.0]), np.array([0.0, 1.0])
    assert nm.time_weighted([on, off], [0.03, 0.97]) == pytest.approx([0.03, 1.03])
    assert nm.time_weighted([off, on], [0.03, 0.97]) == pytest.approx([0.97, 1.97])
    with pytest.raises(MeasureError):
        nm.time_weighted([on, off], [0.5, 0.6])
    with pytest.raises(MeasureError):
        nm.time_weighted([on], [0.5, 0.5])


# edges

def test_switching_point():
    vin = np.linspace(0, 1.2, 121)
    vout = np.clip(1.2 - 4 * (vin - 0.45), 0, 1.2)
    assert nm.switching_point(vin, vout, 0.6) == pytest.approx(0.6)
    with pytest.raises(MeasureError):
        nm.switching_point(vin, np.full_like(vin, 1.2), 0.6)


def test_edge_slopes_keep_rise_and_fall_apart():
    time = np.linspace(0, 2e-9, 4001)
    rise = np.clip((time - 0.2e-9) * 1e10, 0, 1.2)
    fall = np.clip(1.2 - (time - 1.2e-9) * 0.5e10, 0, 1.2)
    wave = np.where(time < 1.2e-9, rise, fall)
    rising, falling = nm.edge_slopes(time, wave, 0.6)
    assert rising == pytest.approx(1e10, rel=1e-3)
    assert falling == pytest.approx(0.5e10, rel=1e-3)
    with pytest.raises(MeasureError):
        nm.edge_slopes(time, rise, 0.6)


def test_edge_jitter():
    assert nm.edge_jitter(1e-3, 1e10, 1e10) == pytest.approx(100e-15)
    both = math.sqrt((1e-20 + 0.25e-20) / 2) * 1e-3
    assert nm.edge_jitter(1e-3, 1e10, 2e10) == pytest.approx(both)
    assert nm.edge_jitter(1e-3, 2e10, 1e10) == pytest.approx(both)
    with pytest.raises(MeasureError):
        nm.edge_jitter(1e-3, 0.0, 1e10)


def test_edge_time_psd_integrates_to_the_variance():
    psd = nm.edge_time_psd(700e-15, 100e6)
    assert psd * 50e6 == pytest.approx((700e-15) ** 2)
    assert nm.rss([3, 4]) == pytest.approx(5)


# oscillator

def ideal_tank(kicks, charge, capacitance, amplitude, stop, step=2e-12):
    """Differential voltage of a lossless tank at F0 kicked by CHARGE at each time.

    The state is rotated exactly between kicks, and a kick adds charge / C to the voltage. Returns the
    time, the voltage and the exact phase change of each kick."""
    omega = 2 * np.pi * F0
    time = np.arange(0, stop, step)
    phase, size, wave, last, changes = 0.0, amplitude, np.empty_like(time), 0, []
    for kick in list(kicks) + [stop]:
        index = np.searchsorted(time, kick)
        wave[last:index] = size * np.sin(omega * time[last:index] + phase)
        if kick < stop:
            x = size * math.sin(omega * kick + phase) + charge / capacitance
            y = size * math.cos(omega * kick + phase)
            size = math.hypot(x, y)
            change = (math.atan2(x, y) - omega * kick - phase + np.pi) % (2 * np.pi) - np.pi
            phase += change
            changes.append(change)
        last = index
    return time, wave, np.array(changes)


def test_known_isf_of_a_sine():
    capacitance, amplitude, charge = 2e-12, 0.5, 10e-15
    kicks = 2e-9 + np.arange(25) * (6 + 1 / 25) / F0
    stop = kicks[-1] + 7 / F0
    time, reference, _ = ideal_tank([], 0.0, capacitance, amplitude, stop)
    _, kicked, exact = ideal_tank(kicks, charge, capacitance, amplitude, stop)
    shifts, period = nm.kick_phase_shifts(time, reference, time, kicked, kicks, 3 / F0)
    theta = nm.kick_phases(time, reference, kicks)
    assert period == pytest.approx(1 / F0, rel=1e-4)
    # a kick at the peak moves no phase; one at the rising zero crossing puts the tank ahead
    assert shifts == pytest.approx(exact, abs=2e-6)
    assert exact == pytest.approx(charge / (capacitance * amplitude) * np.cos(theta), abs=1e-3)
    coefficients = nm.fourier_fit(theta, shifts / charge, 4)
    assert nm.fourier_rms(coefficients) == pytest.approx(1 / (capacitance * amplitude) / math.sqrt(2), rel=0.05)
    assert abs(coefficients[0]) < 0.02 / (capacitance * amplitude)


def test_shorter_kicked_run():
    capacitance, amplitude, charge = 2e-12, 0.5, 5e-15
    kicks = 2e-9 + np.arange(12) * (6 + 1 / 25) / F0
    time, reference, _ = ideal_tank([], 0.0, capacitance, amplitude, kicks[-1] + 40 / F0)
    short, kicked, exact = ideal_tank(kicks, charge, capacitance, amplitude, kicks[-1] + 7 / F0)
    shifts, _ = nm.kick_phase_shifts(time, reference, short, kicked, kicks, 3 / F0)
    assert shifts == pytest.approx(exact, abs=2e-6)


def test_kick_phases():
    time = np.linspace(0, 5 / F0, 5001)
    wave = np.cos(2 * np.pi * F0 * time)
    assert nm.kick_phases(time, wave, [1.0 / F0, 2.25 / F0]) == pytest.approx([np.pi / 2, np.pi], rel=1e-3)
    with pytest.raises(MeasureError):
        nm.kick_phases(time, wave, [0.1 / F0])


def test_kicks_refuse_unpaired_runs():
    time = np.linspace(0, 20 / F0, 20001)
    reference = np.sin(2 * np.pi * F0 * time)
    with pytest.raises(MeasureError):
        nm.kick_phase_shifts(time, reference, time[:3000], reference[:3000], [5 / F0], 3 / F0)
    with pytest.raises(MeasureError):
        nm.kick_phase_shifts(time, reference, time, np.sin(2 * np.pi * F0 * time + 2.0), [5 / F0], 3 / F0)


def test_effective_noise():
    h = 5e11
    flat = [h, 0, 0, 0, 0]
    theta = 2 * np.pi * np.arange(8) / 8
    assert nm.effective_noise(flat, theta, np.zeros(8), 1e-22) == pytest.approx(h ** 2 * 1e-22)
    cosine = [0, h, 0]
    assert nm.effective_noise(cosine, theta, np.full(8, 1e-22), 0.0) == pytest.approx(h ** 2 / 2 * 1e-22, rel=1e-3)
    # noise that peaks where the sensitivity peaks counts more than its mean
    theta = 2 * np.pi * np.arange(128) / 128
    assert nm.effective_noise(cosine, theta, 1e-22 * np.cos(theta) ** 2, 0.0) == pytest.approx(
        h ** 2 * 3 / 8 * 1e-22, rel=2e-3)


def test_phase_noise_matches_the_isf_formula():
    # L = Gamma_rms^2 S / (2 q_max^2 (2 pi f)^2), with h_rms = Gamma_rms / q_max
    gamma_rms, q_max, psd, offset = 0.7, 1e-12, 1e-22, 1e6
    effective = (gamma_rms / q_max) ** 2 * psd
    expected = 10 * math.log10(gamma_rms ** 2 * psd / (2 * q_max ** 2 * (2 * np.pi * offset) ** 2))
    assert nm.phase_noise_dbc(nm.oscillator_phase_psd(offset, effective)) == pytest.approx(expected)


def test_coil_noise():
    psd = nm.coil_noise(1.5e-9, 10, F0, 27)
    assert psd == pytest.approx(4 * 1.380649e-23 * 300.15 / (10 * 2 * np.pi * F0 * 1.5e-9))
    with pytest.raises(MeasureError):
        nm.coil_noise(1.5e-9, 0, F0, 27)


# deck inputs

def test_header_values():
    assert noise.header_values(CASES / "noise_header.spice") == pytest.approx((125, 10, 0.75e-9))
    with pytest.raises(MeasureError):
        noise.header_values(CASES / "noise_header_no_q.spice")


def test_r1_units_as_drawn():
    deck = noise.r1_deck(CASES / "noise_header.spice", CASES / "noise_filter.spice")
    assert "xr1_0 vctrl r1a 0 rppd w=2u l=53.12u" in deck
    assert "xr1_1 r1a 0 0 rppd w=2u l=53.12u" in deck
    assert "xc1" not in deck
    with pytest.raises(MeasureError):
        noise.r1_deck(CASES / "noise_header.spice", CASES / "noise_no_filter.spice")


# modulator

def test_mash11_pattern_at_28_25():
    ratios, period = nm.mash11_ratios(28.25)
    assert period == 8
    assert list(ratios[-8:]) == [28, 28, 29, 28, 28, 29, 28, 28]
    fractions, powers = nm.pattern_tones(ratios, 28.25, period)
    assert fractions == pytest.approx([0.125, 0.25, 0.375, 0.5])
    error = np.cumsum(ratios[-8:] - 28.25)
    assert powers.sum() == pytest.approx(np.var(error))
    assert powers == pytest.approx([1 / 32, 1 / 32, 1 / 32, 0], abs=1e-12)


def test_mash11_refuses_bad_words():
    with pytest.raises(MeasureError):
        nm.mash11_ratios(28.0)
    ratios, period = nm.mash11_ratios(28.25)
    with pytest.raises(MeasureError):
        nm.pattern_tones(ratios, 28.5, period)
    with pytest.raises(MeasureError):
        nm.pattern_tones(ratios[:8], 28.25, period)


class FlatLoop:
    """A loop that passes the detector's edge time to the output unchanged below a corner."""

    def __init__(self, corner=1e12):
        self.fref, self.ratio, self.corner = 100e6, 28.0, corner

    def gain_reference_time(self, f):
        f = np.asarray(f, float)
        return np.where(f < self.corner, (2 * np.pi * self.fref * self.ratio) ** 2, 0.0)


def test_quantisation_tones_through_the_loop():
    f_out = 2.8e9
    assert noise.quantisation_jitter(FlatLoop()) == pytest.approx(math.sqrt(3 / 32) / f_out)
    assert noise.quantisation_jitter(FlatLoop(corner=20e6)) == pytest.approx(math.sqrt(1 / 32) / f_out)
