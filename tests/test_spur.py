import math

import numpy as np
import pytest

from model.loop import Loop
from model.sampled import SampledLoop, Tuning
from model.spur import fractional_spur, highest_line, output_phase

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
