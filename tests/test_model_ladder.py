import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import model_bench as mb  # noqa: E402


@pytest.fixture
def runs(monkeypatch):
    """The divider runs asked for, each answering from a table of word counts."""
    asked = []
    answers = {}

    def words_run(header, netlist, folder, vdd, fin, words):
        asked.append(words)
        return answers[words]

    monkeypatch.setattr(mb, "divider_words", words_run)
    return asked, answers


def test_rung_that_fails_its_first_words_runs_no_further(runs):
    asked, answers = runs
    answers[mb.LADDER_SCREEN] = (False, "1 periods wrong, first 38 cycles for word 31")
    passed, why = mb.divider_run("h", "n", "f", 1.2, 3.6e9, True)
    assert not passed and why.startswith(f"in the first {mb.LADDER_SCREEN} words")
    assert asked == [mb.LADDER_SCREEN]


def test_rung_that_passes_its_first_words_runs_the_whole_ladder(runs):
    asked, answers = runs
    answers[mb.LADDER_SCREEN] = (True, "4 periods right")
    answers[len(mb.LADDER_WORDS)] = (False, "2 periods wrong, first 17 cycles for word 16")
    assert mb.divider_run("h", "n", "f", 1.2, 3.6e9, True) == (False, "2 periods wrong, first 17 cycles for word 16")
    assert asked == [mb.LADDER_SCREEN, len(mb.LADDER_WORDS)]


def test_lowest_rung_runs_whole_at_once(runs):
    asked, answers = runs
    answers[len(mb.LADDER_WORDS)] = (True, "17 periods right")
    assert mb.divider_run("h", "n", "f", 1.2, 3.4e9, False) == (True, "17 periods right")
    assert asked == [len(mb.LADDER_WORDS)]


def test_first_words_deck_is_the_whole_deck_cut_early():
    fin = 3.5e9
    whole = mb.ladder_deck("h.spice", "n.spice", 1.2, fin, len(mb.LADDER_WORDS), "t.txt").splitlines()
    first = mb.ladder_deck("h.spice", "n.spice", 1.2, fin, mb.LADDER_SCREEN, "t.txt").splitlines()
    differ = [(a, b) for a, b in zip(whole, first) if a != b]
    assert len(whole) == len(first) and len(differ) == 1
    step, stop = (float(value) for value in differ[0][1].split()[1:3])
    assert differ[0][0].split()[1] == differ[0][1].split()[1]
    assert mb.LADDER_WORDS[:3] == [28, 16, 31]
    assert stop == pytest.approx(mb.divider.SYNC_RELEASE + (28 + 16 + 31 + 40) / fin, rel=1e-3)
    assert step == pytest.approx(mb.divider.MAX_STEP, rel=1e-3)


def climb(limit_pct, top=3.0e9):
    """The bench's ladder against a chain that divides right up to LIMIT_PCT over the top: the rungs run,
    in order, and the headroom read."""
    mm = mb.mm
    ladder, rungs = [], []
    while rounds := mm.next_ladder(ladder, top, first=mb.LADDER_FIRST, resolution=mb.LADDER_RESOLUTION,
                                    most=mb.LADDER_MOST):
        order, ends_on = mm.round_order(ladder, rounds, top)
        for headroom in order:
            passed = headroom <= limit_pct
            rungs.append(round(headroom, 2))
            ladder.append((top * (1 + headroom / 100), passed))
            if passed == ends_on:
                break
    return rungs, 100 * (mm.highest_dividing(ladder) / top - 1)


def test_ladder_starts_at_its_ceiling():
    rungs, headroom = climb(34.5)
    assert rungs == [mb.LADDER_MOST]
    assert headroom == pytest.approx(mb.LADDER_MOST)


def test_ladder_below_its_ceiling_resolves_to_four_percent():
    for limit in (16.5, 11.0, 3.0):
        rungs, headroom = climb(limit)
        assert rungs[0] == mb.LADDER_MOST
        assert limit - mb.LADDER_RESOLUTION <= headroom <= limit
    # the row's 10 % is passed or failed on the rungs themselves, not read between them
    assert climb(9.0)[1] < 10 < climb(11.0)[1] + mb.LADDER_RESOLUTION
