import math

import numpy as np
import pytest

from model.loop import Loop
from model.sampled import Mash11, SampledLoop, Tuning
from model.spur import check_lines, disturbance_spur, fractional_spur, highest_line, output_phase

RATE = 100e6
SIZE = 4096


def tone(amplitude, bin_index):
    n = np.arange(SIZE)
    return amplitude * np.sin(2 * math.pi * bin_index * n / SIZE)


def test_line_height_of_a_known_tone():
    level, offset = highest_line(tone(1e-3, 41), RATE, 10e3, 50e6)
    assert level == pytest.approx(20 * math.log10(0.5e-3), abs=0.05)
    assert offset == pytest.approx(41 * RATE / SIZE)


def test_twice_the_deviation_is_six_db_higher():
    low, _ = highest_line(tone(1e-3, 41), RATE, 10e3, 50e6)
    high, _ = highest_line(tone(2e-3, 41), RATE, 10e3, 50e6)
    assert high - low == pytest.approx(6.02, abs=0.05)


@pytest.mark.parametrize("first, second", [(1e-3, 3e-4), (3e-4, 1e-3)])
def test_the_larger_of_two_tones_in_either_order(first, second):
    level, offset = highest_line(tone(first, 41) + tone(second, 300), RATE, 10e3, 50e6)
    larger = 41 if first > second else 300
    assert offset == pytest.approx(larger * RATE / SIZE)
    assert level == pytest.approx(20 * math.log10(max(first, second) / 2), abs=0.05)


def test_a_tone_outside_the_span_is_not_read():
    level, offset = highest_line(tone(1e-3, 41) + tone(1e-5, 300), RATE, 5e6, 50e6)
    assert offset == pytest.approx(300 * RATE / SIZE)
    assert level == pytest.approx(20 * math.log10(0.5e-5), abs=0.1)


def test_garbled_phase_fails():
    phase = tone(1e-3, 41)
    phase[7] = math.nan
    with pytest.raises(ValueError):
        highest_line(phase, RATE, 10e3, 50e6)
    with pytest.raises(ValueError):
        highest_line(phase[:10], RATE, 10e3, 50e6)
    with pytest.raises(ValueError):
        highest_line(tone(1e-3, 41), RATE, 60e6, 70e6)


def test_output_phase_of_edges_that_move():
    ratios = np.full(SIZE, 28)
    frequency, delay = 2.8e9, 0.3e-9
    moved = 2e-12 * np.sin(2 * math.pi * 41 * np.arange(SIZE) / SIZE)
    edges = np.cumsum(ratios) / frequency + delay + moved
    phase = output_phase(edges, ratios, frequency, delay)
    assert np.max(np.abs(phase)) == pytest.approx(2 * math.pi * frequency * 2e-12, rel=1e-3)
    # a late edge reads as a positive phase
    assert np.sign(phase[SIZE // 164]) == np.sign(moved[SIZE // 164])


def test_output_phase_refuses_bad_edges():
    with pytest.raises(ValueError):
        output_phase([1e-8, 0.5e-8, 3e-8], [28, 28, 28], 2.8e9, 0.0)
    with pytest.raises(ValueError):
        output_phase([1e-8, 2e-8, 3e-8], [28, 28], 2.8e9, 0.0)


def linear_loop(ratios):
    loop = Loop(kvco=210e6, c2=3.4e-12, delay=0.3e-9)
    return SampledLoop(Tuning.line(loop.f_out, loop.kvco, 0.6), ratios, c2=loop.c2, delay=loop.delay)


def test_integer_word_has_no_spur_and_a_fraction_has_one():
    quiet, _ = fractional_spur(linear_loop, 28.0, settle=512, cycles=2048, dither=False)
    spur, offset = fractional_spur(linear_loop, 28.0 + 1 / 64, settle=512, cycles=2048, dither=False)
    assert quiet < -150
    assert -90 < spur < -20
    # The first accumulator repeats every 64 cycles, and over one of its periods the second gains 31.5
    # (the sum of k/64 plus the fraction), so the pattern repeats every 128 cycles and its lines sit on
    # multiples of 781.25 kHz.
    assert offset / (RATE / 128) == pytest.approx(round(offset / (RATE / 128)), abs=1e-6)


# a disturbance that repeats every CHECK reference cycles

CHECK = 256


def sine_packets(amplitude, per_cycle=4):
    """A sine current of AMPLITUDE at fref / CHECK, as a packet at the middle of each slice."""
    slices = CHECK * per_cycle
    times = (np.arange(slices) + 0.5) / (RATE * per_cycle)
    return times, amplitude * np.sin(2 * math.pi * times * RATE / CHECK) / (RATE * per_cycle)


def test_known_disturbance_gives_the_linear_loops_line():
    # A sine of 10 nA drawn from vctrl at fref / 256 moves the output phase by the current's transfer
    # through the loop, sqrt(gain_pump_current), and the line sits at half that deviation.
    loop = Loop(kvco=210e6, c2=3.4e-12, delay=0.3e-9)
    times, charges = sine_packets(10e-9)
    level, offset, first = disturbance_spur(linear_loop, 28.0, times, charges, CHECK, settle=4, repeats=16)
    expected = 20 * math.log10(10e-9 * math.sqrt(loop.gain_pump_current(RATE / CHECK)) / 2)
    assert offset == pytest.approx(RATE / CHECK)
    assert first == pytest.approx(level)
    assert level == pytest.approx(expected, abs=0.1)


def test_twice_the_disturbance_is_six_db_higher():
    times = np.array([31e-9, 33e-9, 52e-9, 55e-9, 70e-9])
    charges = np.array([0.2e-15, -0.35e-15, 0.1e-15, 0.3e-15, -0.25e-15])
    low = disturbance_spur(linear_loop, 28.0, times, charges, CHECK, settle=4, repeats=16)
    high = disturbance_spur(linear_loop, 28.0, times, 2 * charges, CHECK, settle=4, repeats=16)
    assert high[0] - low[0] == pytest.approx(6.02, abs=0.05)
    assert high[2] - low[2] == pytest.approx(6.02, abs=0.05)
    assert high[1] == low[1]


def test_a_kick_and_its_return_inside_one_cycle():
    # 1 fC drawn and given back 2 ns later: at the first line, far below the loop's bandwidth, the
    # phase follows the first moment of the charge, so 4 ns apart reads 6 dB higher, and the return
    # put first gives the same line
    def first_line(times, charges):
        return disturbance_spur(linear_loop, 28.0, times, charges, CHECK, settle=4, repeats=16)[2]
    near = first_line([31e-9, 33e-9], [1e-15, -1e-15])
    far = first_line([31e-9, 35e-9], [1e-15, -1e-15])
    swapped = first_line([31e-9, 33e-9], [-1e-15, 1e-15])
    assert far - near == pytest.approx(6.02, abs=0.3)
    assert swapped == pytest.approx(near, abs=0.1)
    # the pair's first Fourier coefficient, 2/T q 2 sin(w tau / 2), through the linear loop
    loop = Loop(kvco=210e6, c2=3.4e-12, delay=0.3e-9)
    f = RATE / CHECK
    current = 2 * f * 1e-15 * 2 * math.sin(math.pi * f * 2e-9)
    assert near == pytest.approx(20 * math.log10(current * math.sqrt(loop.gain_pump_current(f)) / 2), abs=0.5)


@pytest.mark.parametrize("first, second", [(1e-3, 3e-4), (3e-4, 1e-3)])
def test_the_higher_line_of_the_check_in_either_order(first, second):
    # lines at the check rate and at three times it
    n = np.arange(16 * CHECK)
    phase = first * np.sin(2 * math.pi * n / CHECK) + second * np.sin(2 * math.pi * 3 * n / CHECK)
    level, offset, fundamental = check_lines(phase, RATE, CHECK)
    assert offset == pytest.approx((1 if first > second else 3) * RATE / CHECK)
    assert level == pytest.approx(20 * math.log10(max(first, second) / 2), abs=0.05)
    assert fundamental == pytest.approx(20 * math.log10(first / 2), abs=0.05)


def test_a_line_between_the_checks_lines_is_not_read():
    n = np.arange(16 * CHECK)
    phase = 1e-4 * np.sin(2 * math.pi * n / CHECK) + 1e-2 * np.sin(2 * math.pi * 40 * n / (16 * CHECK) + 0.3)
    level, offset, _ = check_lines(phase, RATE, CHECK)
    assert offset == pytest.approx(RATE / CHECK)
    assert level == pytest.approx(20 * math.log10(0.5e-4), abs=0.1)


def test_garbled_disturbance_fails():
    times, charges = np.array([31e-9, 33e-9]), np.array([1e-15, -1e-15])
    for bad_times, bad_charges in ((times[:1], charges), ([31e-9, np.nan], charges), (times, [1e-15, np.inf]),
                                   ([33e-9, 31e-9], charges), ([-1e-9, 31e-9], charges),
                                   ([31e-9, CHECK / RATE], charges), ([], [])):
        with pytest.raises(ValueError):
            disturbance_spur(linear_loop, 28.0, bad_times, bad_charges, CHECK, settle=1, repeats=8)
    phase = np.sin(2 * math.pi * np.arange(16 * CHECK) / CHECK)
    with pytest.raises(ValueError):
        check_lines(phase[:-1], RATE, CHECK)
    with pytest.raises(ValueError):
        check_lines(np.where(np.arange(phase.size) == 9, np.inf, phase), RATE, CHECK)
    with pytest.raises(ValueError):
        check_lines(phase[:4 * CHECK], RATE, CHECK)
    with pytest.raises(ValueError):
        check_lines(phase, RATE, CHECK, low=1e6)


def test_an_injection_in_the_past_fails():
    loop = linear_loop(Mash11(28.0))
    loop.run(4)
    loop.injections.append((loop.time - 1e-9, 1e-15))
    with pytest.raises(ValueError):
        loop.step()
