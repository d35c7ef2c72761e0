import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model.loop import Loop, integrated_jitter, mash11_phase_psd  # noqa: E402
from model.sampled import Filter, Mash11, SampledLoop, Trajectory, Transfer, Tuning  # noqa: E402

NOMINAL = dict(fref=100e6, ratio=28.0, kvco=200e6, icp=30e-6, r1=20.7e3, c1=56e-12, c2=2.4e-12)


def analytic_closed_loop(f, fref, ratio, kvco, icp, r1, c1, c2):
    s = 2j * np.pi * f
    impedance = (1 + s * r1 * c1) / (s * (c1 + c2) * (1 + s * r1 * c1 * c2 / (c1 + c2)))
    gain = icp * kvco * impedance / (ratio * s)
    return gain / (1 + gain)


def test_sampled_loop_matches_analytic_bandwidth_and_peaking():
    f = np.geomspace(1e4, 50e6, 200001)
    magnitude = np.abs(analytic_closed_loop(f, **NOMINAL))
    below = np.flatnonzero(magnitude < 1 / math.sqrt(2))[0]
    bandwidth = np.interp(1 / math.sqrt(2), magnitude[below:below - 2:-1], f[below:below - 2:-1])
    peaking = 20 * math.log10(magnitude.max())

    loop = Loop(**NOMINAL)
    assert loop.bandwidth() == pytest.approx(bandwidth, rel=0.02, abs=0)
    assert loop.peaking_db() == pytest.approx(peaking, rel=0.02, abs=0)
    assert 0.9e6 < bandwidth < 1.1e6 and 1.0 < peaking < 1.5


def test_loop_figures():
    loop = Loop(**NOMINAL)
    assert loop.zero() == pytest.approx(137.3e3, rel=1e-3, abs=0)
    assert loop.pole() == pytest.approx(3.341e6, rel=1e-3, abs=0)
    assert 0.6e6 < loop.crossover() < 0.75e6
    assert 64 < loop.phase_margin() < 70
    # a divider delay costs phase
    assert Loop(**NOMINAL, delay=2e-9).phase_margin() < loop.phase_margin() - 0.2


def test_hand_worked_phase_step():
    # N = 28, f0 = 2.8 GHz at 0.6 V, Kvco = 200 MHz/V, Icp = 30 uA, R1 = 20.7 kOhm, C1 = 56 pF,
    # C2 = 1 fF, so C = 56.001 pF and the R1 C2 pole (21 ps) has died out within a cycle.
    # Reference leads by e0 = 250 ps, so the packet at the fb edge is q0 = 30 uA x 250 ps = 7.5 fC.
    #   vctrl steps by q0 / C = 0.133927 mV, so f rises by 200 MHz/V x 0.133927 mV = 26.785 kHz
    #   the spike through R1 adds Kvco q0 R1 = 200e6 x 7.5e-15 x 20.7e3 = 0.03105 cycles
    #   next fb edge after (28 - 0.03105) / (2.8 GHz + 26.785 kHz) = 9.988815 ns
    #   e1 = 250 ps + 9988.815 ps - 10000 ps = 238.8152 ps
    # Second packet q1 = 30 uA x 238.8152 ps = 7.164455 fC:
    #   f is up by 200e6 x (7.5 + 7.164455) fC / 56.001 pF = 52.372 kHz
    #   kick 200e6 x 7.164455e-15 x 20.7e3 = 0.0296608 cycles
    #   e2 = 238.8152 ps + (28 - 0.0296608) / (2.8 GHz + 52.372 kHz) - 10 ns = 228.0352 ps
    model = SampledLoop(Tuning.line(2.8e9, 200e6, 0.6), 28, c2=1e-15)
    model.phase = 250e-12
    result = model.run(3)

    assert result["error"] == pytest.approx([250e-12, 238.8152e-12, 228.0352e-12], abs=2e-15)
    assert result["charge"][:2] == pytest.approx([7.5e-15, 7.164455e-15], rel=1e-5, abs=0)
    assert result["vctrl"][1] - 0.6 == pytest.approx(0.133927e-3, rel=1e-4, abs=0)
    assert result["frequency"][2] - 2.8e9 == pytest.approx(52.372e3, rel=1e-4, abs=0)


@pytest.mark.parametrize("step", [10e-12, -10e-12])
@pytest.mark.parametrize("delay", [0.0, 0.7e-9])
def test_time_domain_matches_linear_step(step, delay):
    loop = Loop(**NOMINAL, delay=delay)
    model = SampledLoop.from_loop(loop)
    model.phase = step
    errors = model.run(300)["error"]
    expected = loop.step_response(step, 300)
    assert np.max(np.abs(errors - expected)) < 1e-3 * abs(step)
    assert expected[150] / step < 0.05


def test_locked_loop_stays_locked():
    result = SampledLoop.from_loop(Loop(**NOMINAL, delay=0.5e-9)).run(20)
    assert np.max(np.abs(result["error"])) < 1e-18
    assert np.all(result["vctrl"] == pytest.approx(0.6, abs=1e-12))


def test_leakage_pulls_vctrl_down():
    # pump off, 10 nA out of vctrl for 1 us: the mean falls by I t / C = 171.2 uV and R1 carries
    # I R1 (C1/C)^2 = 190.5 uV once tau = 47.6 ns has passed
    model = SampledLoop(Tuning.line(2.8e9, 200e6, 0.6), 28, leakage=10e-9)
    model.pump = False
    model.run(100)
    assert model.vctrl - 0.6 == pytest.approx(-(171.23e-6 + 190.54e-6), rel=1e-3, abs=0)


def test_preset_holds_vctrl_and_charges_c1():
    model = SampledLoop(Tuning.line(2.8e9, 200e6, 0.6), 28)
    model.vctrl = model.vc1 = 0.7
    model.preset = True
    cycle = model.step()
    assert cycle.frequency == pytest.approx(2.8e9)
    assert model.vctrl == 0.6
    assert model.vc1 - 0.6 == pytest.approx(0.1 * math.exp(-10e-9 / (20.7e3 * 56e-12)), rel=1e-9, abs=0)


def test_tuning_table_integrated_along_the_filter_path():
    voltage = np.linspace(0.3, 0.9, 13)
    tuning = Tuning(voltage, 2.8e9 + 200e6 * (voltage - 0.6) - 150e6 * (voltage - 0.6) ** 2)
    path = Trajectory(Filter(20.7e3, 56e-12, 2.4e-12), 0.75, 0.6, -1e-6)
    times = np.linspace(0, 10e-9, 200001)
    reference = np.trapezoid([tuning(v) for v in path.voltage(times)], times)
    assert tuning.cycles(path, 10e-9) == pytest.approx(reference, abs=1e-6)


def test_integrated_jitter_of_flat_psd():
    f = np.geomspace(1e3, 100e6, 1001)
    flat = np.full(f.size, 1e-12)
    expected = math.sqrt(1e-12 * (50e6 - 10e3)) / (2 * math.pi * 2.8e9)
    assert integrated_jitter(f, flat, 2.8e9) == pytest.approx(expected, rel=1e-12, abs=0)

    # power above 1 MHz only, counted from 1 MHz to 2 MHz
    f = np.array([1e3, 1e6, 1e6 * (1 + 1e-12), 100e6])
    step = np.array([0.0, 0.0, 1e-12, 1e-12])
    expected = math.sqrt(1e-12 * 1e6) / (2 * math.pi * 2.8e9)
    jitter = integrated_jitter(f, step, 2.8e9, f_low=10e3, f_high=2e6)
    assert jitter == pytest.approx(expected, rel=1e-6, abs=0)


def test_mash11_phase_psd_total_and_slope():
    f = np.linspace(0, 50e6, 100001)
    psd = mash11_phase_psd(f, 100e6, 2.8e9)
    assert np.trapezoid(psd, f) == pytest.approx((2 * math.pi) ** 2 / 6, rel=1e-6, abs=0)

    low = mash11_phase_psd(np.array([10e3, 100e3]), 100e6, 2.8e9)
    assert 10 * math.log10(low[1] / low[0]) == pytest.approx(20, abs=0.01)


def test_mash11_phase_variance_against_psd():
    # accumulated ratio error of the modulator, in oscillator cycles: variance 1/6 when the
    # quantisation is white, as mash11_phase_psd integrates to (2 pi)^2 / 6
    modulator = Mash11(28.3, dither=True)
    ratios = np.array([next(modulator) for _ in range(1 << 15)])
    phase = np.cumsum(ratios - (modulator.n_int + modulator.frac / 2 ** 24))
    assert np.var(phase) == pytest.approx(1 / 6, rel=0.03, abs=0)
    assert ratios.min() >= 27 and ratios.max() <= 30


def test_mash11_pattern_of_rtl():
    # from cleared accumulators at 28.25 without dither, as tests/rtl/mash11_tb.sv expects
    modulator = Mash11(28.25)
    assert [next(modulator) for _ in range(16)] == [28, 28, 29, 28, 28, 29, 28, 28] * 2


def test_mash11_mean_is_the_word():
    modulator = Mash11(27.3, dither=True)
    ratios = [next(modulator) for _ in range(1 << 14)]
    assert np.mean(ratios) == pytest.approx(27.3, abs=2 / len(ratios))


def test_noise_transfers_at_the_ends():
    loop = Loop(**NOMINAL)
    f = np.array([1e3, 40e6])
    assert loop.gain_oscillator(f)[0] < 1e-6
    assert loop.gain_oscillator(f)[1] == pytest.approx(1, abs=0.01)
    assert loop.gain_reference_time(f)[0] == pytest.approx((2 * math.pi * 2.8e9) ** 2, rel=1e-4, abs=0)
    assert loop.gain_pump_current(f)[0] == pytest.approx((2 * math.pi * 28 / 30e-6) ** 2, rel=1e-4, abs=0)
    assert loop.gain_r1_voltage(f)[1] < loop.gain_r1_voltage(np.array([1e6]))[0]


@pytest.mark.parametrize("build", [
    lambda: Loop(**{**NOMINAL, "c1": -56e-12}),
    lambda: Loop(**{**NOMINAL, "c2": -2.4e-12}),
    lambda: Filter(20.7e3, 56e-12, -1e-12),
    lambda: Transfer([], []),
    lambda: Transfer([-1e-9, 1e-9, 0.5e-9], [-30e-15, 30e-15, 15e-15]),
    lambda: Transfer([-1e-9, 1e-9], [-30e-15]),
    lambda: Transfer.line(-30e-6),
    lambda: Tuning([], []),
    lambda: Tuning([0.6, 0.5], [2.8e9, 2.7e9]),
    lambda: Mash11(40.5),
    lambda: integrated_jitter(np.array([1e5, 1e6]), np.array([1e-12, 1e-12]), 2.8e9),
    lambda: integrated_jitter(np.array([1e3, 1e8]), np.array([1e-12, -1e-12]), 2.8e9),
])
def test_bad_input_raises(build):
    with pytest.raises(ValueError):
        build()
