import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import divider_measure as dm  # noqa: E402
from measure import MeasureError  # noqa: E402

FIN = 3.35e9


def chain(ratios, delay=0.6e-9, step=5e-12):
    """Input sine and an fb edge list that a right divider would give for the ratios."""
    total = sum(ratios) + 20
    time = np.arange(0, total / FIN, step)
    inp = 1.2 + 0.25 * np.sin(2 * np.pi * FIN * time)
    inn = 1.2 - 0.25 * np.sin(2 * np.pi * FIN * time)
    starts = np.cumsum([5] + list(ratios))
    fb = starts / FIN + delay
    return time, inp, inn, fb


def word_waves(time, words, changes, vdd=1.2, edge=80e-12):
    """p bits as ramps: words[k] holds from changes[k] on."""
    bits = []
    for weight in range(4):
        wave = np.zeros_like(time)
        for word, start in zip(words, changes):
            level = vdd * (((word - 16) >> weight) & 1)
            wave = np.where(time >= start, level, wave)
        # finite edges, so an instant on an edge reads a level in between
        kernel = max(1, int(edge / (time[1] - time[0])))
        wave = np.convolve(wave, np.ones(kernel) / kernel, mode="same")
        bits.append(wave)
    return bits


def test_counts_known_answer():
    time, inp, inn, fb = chain([28, 27, 28, 26, 30, 16, 31])
    counts = dm.period_counts(dm.input_edges(time, inp, inn), fb)
    assert counts.tolist() == [28, 27, 28, 26, 30, 16, 31]


def test_counted_edges_leave_out_an_edge_after_the_last_input_edge():
    time, inp, inn, fb = chain([28, 27, 28])
    rises = dm.input_edges(time, inp, inn)
    assert np.array_equal(dm.counted_edges(rises, fb), fb)
    late = np.append(fb, rises[-1] + 0.1 / FIN)
    assert np.array_equal(dm.counted_edges(rises, late), fb)
    assert dm.period_counts(rises, dm.counted_edges(rises, late)).tolist() == [28, 27, 28]
    with pytest.raises(MeasureError):
        dm.period_counts(rises, late)
    with pytest.raises(MeasureError):
        dm.counted_edges([], fb)


def test_half_rate_input_is_not_the_same_count():
    time, inp, inn, fb = chain([28, 28, 28])
    slow = 1.2 + 0.25 * np.sin(np.pi * FIN * time)
    counts = dm.period_counts(dm.input_edges(time, slow, 2.4 - slow), fb)
    assert not np.array_equal(counts, [28, 28, 28])


def test_swapped_inputs_shift_edges_not_counts():
    time, inp, inn, fb = chain([27, 29])
    assert dm.period_counts(dm.input_edges(time, inn, inp), fb).tolist() == [27, 29]


def test_fb_high_time_not_low_time():
    time = np.arange(0, 35e-9, 5e-12)
    # 10 ns periods, high for 6 ns from each rising edge
    fb = np.where((time % 10e-9) < 6e-9, 1.2, 0.0)
    rises, highs = dm.fb_edges(time, fb, 1.2, 1e-9)
    assert rises == pytest.approx([10e-9, 20e-9, 30e-9], abs=10e-12)
    assert highs == pytest.approx([6e-9, 6e-9], abs=10e-12)
    rises, highs = dm.fb_edges(time, 1.2 - fb, 1.2, 1e-9)
    assert highs == pytest.approx([4e-9, 4e-9], abs=10e-12)


def test_word_read_at_edges():
    time, _, _, fb = chain([28, 27, 29, 26])
    # each word changes 1 ns after the edge before the period it commands
    changes = [0.0] + list(fb[:-2] + 1e-9)
    bits = word_waves(time, [28, 27, 29, 26], changes)
    assert dm.word_at(time, bits, 1.2, fb[:-1]).tolist() == [28, 27, 29, 26]


def test_late_sampling_divider_is_caught():
    # a chain that applies the high bits one period late turns 28, 27, 28 into 28, 31, 24
    commands = np.array([28, 27, 28, 27, 28])
    counts = np.array([28, 31, 24, 31, 24])
    errors, wrong = dm.ratio_errors(counts, commands)
    assert errors == 4
    assert wrong[0] == (1, 31, 27)
    # the mean ratio alone would not show it
    assert np.mean(counts[1:]) == pytest.approx(np.mean(commands[1:]))


def test_one_wrong_count_either_order():
    assert dm.ratio_errors([28, 27, 26], [28, 27, 27])[0] == 1
    assert dm.ratio_errors([28, 27, 27], [28, 27, 26])[0] == 1
    assert dm.ratio_errors([28, 27, 26], [28, 27, 26]) == (0, [])


def test_undecided_bit_raises():
    time, _, _, fb = chain([28, 27])
    bits = word_waves(time, [28, 27], [0.0, fb[0]])
    # the second word changes exactly at the edge, so bits are halfway there
    with pytest.raises(MeasureError):
        dm.word_at(time, bits, 1.2, fb[:1] + 1e-12)


def test_garbled_inputs_raise():
    time, inp, inn, fb = chain([28, 27])
    rises = dm.input_edges(time, inp, inn)
    with pytest.raises(MeasureError):
        dm.period_counts(rises, fb[:1])
    with pytest.raises(MeasureError):
        dm.period_counts(rises[rises > fb[0] + 1e-9], fb)
    with pytest.raises(MeasureError):
        dm.ratio_errors([28, 27], [28])
    with pytest.raises(MeasureError):
        dm.ratio_errors([], [])
    with pytest.raises(MeasureError):
        dm.word_at(time, [inp, inn, inp], 1.2, fb)
    with pytest.raises(MeasureError):
        dm.word_at(time, [inp * np.nan] * 4, 1.2, fb)
    with pytest.raises(MeasureError):
        dm.word_at(time, [inp] * 4, 1.2, [time[-1] + 1e-9])
    with pytest.raises(MeasureError):
        dm.input_edges(time[::-1], inp, inn)
    with pytest.raises(MeasureError):
        dm.fb_edges(time, np.zeros_like(time), 1.2, 0.0)


def test_tail_margin_known_answer():
    time = np.linspace(0, 10e-9, 10001)
    edges = np.arange(11) * 1e-9
    # the sine averages out over each whole cycle, leaving 100 mV
    vds = 0.3 + 0.1 * np.sin(2 * np.pi * 1e9 * time)
    margin, worst = dm.tail_margin(time, {"xsa": (vds, np.full_like(time, 0.2))}, edges)
    assert margin == pytest.approx(0.1, abs=1e-4)
    assert worst == "xsa"
    # Vdsat above Vds reads negative
    margin, _ = dm.tail_margin(time, {"xsa": (np.full_like(time, 0.2), vds)}, edges)
    assert margin == pytest.approx(-0.1, abs=1e-4)


def test_tail_margin_worst_cycle_and_tail_either_order():
    time = np.linspace(0, 10e-9, 10001)
    edges = np.arange(11) * 1e-9
    vdsat = np.full_like(time, 0.2)
    # one cycle of ten 60 mV lower in the second tail
    dip = 0.3 - 0.06 * ((time >= 4e-9) & (time < 5e-9))
    flat = np.full_like(time, 0.28)
    for tails in ({"xma": (flat, vdsat), "xtc": (dip, vdsat)}, {"xtc": (dip, vdsat), "xma": (flat, vdsat)}):
        margin, worst = dm.tail_margin(time, tails, edges)
        assert margin == pytest.approx(0.04, abs=1e-3)
        assert worst == "xtc"


def test_tail_margin_garbled_inputs_raise():
    time = np.linspace(0, 10e-9, 1001)
    edges = np.arange(11) * 1e-9
    good = (np.full_like(time, 0.3), np.full_like(time, 0.2))
    with pytest.raises(MeasureError):
        dm.tail_margin(time, {}, edges)
    with pytest.raises(MeasureError):
        dm.tail_margin(time, {"xma": good}, edges[:1])
    with pytest.raises(MeasureError):
        dm.tail_margin(time, {"xma": good}, edges + 1e-9)
    with pytest.raises(MeasureError):
        dm.tail_margin(time, {"xma": (good[0][:-1], good[1][:-1])}, edges)
    with pytest.raises(MeasureError):
        dm.tail_margin(time, {"xma": (good[0] * np.nan, good[1])}, edges)


def fb_wave(time, rises, high=4e-9, vdd=1.2):
    """fb as a square wave, high for HIGH from each rising edge."""
    wave = np.zeros_like(time)
    for rise in rises:
        wave[(time >= rise) & (time < rise + high)] = vdd
    return wave


def tank_run(ratios, stop_cycles=None, step=5e-12):
    """A free-running tank's rising edges, and fb rising edges after the given input-cycle counts."""
    total = stop_cycles or sum(ratios) + 30
    time = np.arange(0, total / FIN, step)
    tank = 0.3 * np.sin(2 * np.pi * FIN * time)
    rises = (np.cumsum([10] + list(ratios)) + 0.3) / FIN
    return time, dm.input_edges(time, tank, np.zeros_like(tank)), rises


def test_tank_periods_known_answer():
    time, tank, rises = tank_run([27, 27, 27, 27])
    wrong, counts = dm.tank_periods(time, fb_wave(time, rises), tank, 1.2, 27, 1e-9)
    assert wrong == 0
    assert counts.tolist() == [27, 27, 27, 27]


def test_tank_periods_leaves_out_an_fb_edge_after_the_last_tank_edge():
    # the run stops 0.5 cycle after the fourth period's end, 0.2 cycle after that fb edge
    time, tank, rises = tank_run([27, 27, 27, 27], stop_cycles=10 + 4 * 27 + 0.5)
    assert rises[-1] > tank[-1]
    wrong, counts = dm.tank_periods(time, fb_wave(time, rises, high=1e-9), tank, 1.2, 27, 1e-9)
    assert counts.tolist() == [27, 27, 27]
    assert wrong == 0
    # a period counted wrong before it is still counted
    time, tank, rises = tank_run([27, 28, 27, 27], stop_cycles=10 + 109 + 0.5)
    wrong, counts = dm.tank_periods(time, fb_wave(time, rises, high=1e-9), tank, 1.2, 27, 1e-9)
    assert counts.tolist() == [27, 28, 27]
    assert wrong == 1


def test_tank_periods_counts_a_wrong_ratio():
    time, tank, rises = tank_run([27, 28, 27, 27])
    wrong, counts = dm.tank_periods(time, fb_wave(time, rises), tank, 1.2, 27, 1e-9)
    assert wrong == 1
    assert counts.tolist() == [27, 28, 27, 27]


def test_tank_periods_half_rate_fb_is_wrong():
    # a chain that divides by twice the word gives half the periods, each counted wrong
    time, tank, rises = tank_run([54, 54], stop_cycles=4 * 27 + 40)
    wrong, counts = dm.tank_periods(time, fb_wave(time, rises), tank, 1.2, 27, 1e-9)
    assert counts.tolist() == [54, 54]
    assert wrong == 2 + 2


def test_tank_periods_no_fb_counts_every_period_missing():
    time, tank, _ = tank_run([27] * 4)
    for level in (0.0, 1.2):
        wrong, counts = dm.tank_periods(time, np.full_like(time, level), tank, 1.2, 27, 1e-9)
        assert len(counts) == 0
        assert wrong == (np.count_nonzero(tank > 1e-9) // 27) - 1


def test_tank_periods_reads_rising_edges():
    # high times of 1 and 10 input cycles in turn put the falling edges 18 and 36 cycles apart
    time, tank, rises = tank_run([27, 27, 27, 27])
    wave = np.zeros_like(time)
    for index, rise in enumerate(rises):
        wave[(time >= rise) & (time < rise + (1 if index % 2 else 10) / FIN)] = 1.2
    wrong, counts = dm.tank_periods(time, wave, tank, 1.2, 27, 1e-9)
    assert wrong == 0
    assert counts.tolist() == [27, 27, 27, 27]


def test_tank_periods_refuses_a_short_run_or_bad_start():
    time, tank, rises = tank_run([27], stop_cycles=40)
    with pytest.raises(MeasureError):
        dm.tank_periods(time, fb_wave(time, rises), tank, 1.2, 27, 1e-9)
    time, tank, rises = tank_run([27, 27, 27])
    with pytest.raises(MeasureError):
        dm.tank_periods(time, fb_wave(time, rises), tank, 1.2, 27, time[-1] + 1e-9)
    with pytest.raises(MeasureError):
        dm.tank_periods(time, fb_wave(time, rises), tank, 1.2, 1, 1e-9)
