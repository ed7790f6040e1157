# ============================================================================
#  test_timing.py    bisection, stimulus and output parsing of timing.py
# ============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import stimulus as s  # noqa: E402
import timing  # noqa: E402
from timing import (Deck, ProbeError, bisection, check_log, error_count, lockstep,  # noqa: E402
                    printed, read_round)


def search(passes, failing, passing, resolution=0.05, widenings=2):
    """One bisection driven alone; returns its pair and its runs."""
    found, runs, lost = lockstep({"x": (failing, passing)}, lambda values: {"x": passes(values["x"])},
                                 resolution, widenings)
    if lost:
        raise ProbeError("lost")
    return found["x"], runs["x"]


# ----------------------------------------------------------------------------
#  Bisection
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("threshold", [-0.61, 0.237, 0.79])
def test_bisection_brackets_a_rising_threshold(threshold):
    (passing, failing), runs = search(lambda x: x >= threshold, -0.8, 0.8)
    assert failing < threshold <= passing
    assert passing - failing <= 0.05 + 1e-12
    assert len(runs) <= 5 + 2


@pytest.mark.parametrize("threshold", [-0.61, 0.237, 0.79])
def test_bisection_brackets_a_falling_threshold(threshold):
    (passing, failing), _ = search(lambda x: x <= threshold, 0.8, -0.8)
    assert passing <= threshold < failing
    assert failing - passing <= 0.05 + 1e-12


def test_bisection_pair_was_run():
    (passing, failing), runs = search(lambda x: x >= 0.3, -0.8, 0.8)
    assert (passing, True) in runs
    assert (failing, False) in runs


@pytest.mark.parametrize("threshold", [1.7, -1.9])
def test_bisection_widens_past_an_end(threshold):
    (passing, failing), runs = search(lambda x: x >= threshold, -0.8, 0.8)
    assert failing < threshold <= passing
    assert passing - failing <= 0.05 + 1e-12
    assert (passing, True) in runs and (failing, False) in runs


def test_bisection_gives_up_after_its_widenings():
    with pytest.raises(ProbeError, match="lost"):
        search(lambda x: x >= 10.0, -0.8, 0.8)


def test_bisection_rejects_an_empty_bracket():
    with pytest.raises(ValueError):
        next(bisection(0.5, 0.5, 0.05))


def test_lockstep_runs_each_search_once_a_round():
    rounds = []

    thresholds = {"setup": 0.12, "period": 4.4}

    def run_round(values):
        rounds.append(dict(values))
        return {name: value >= thresholds[name] for name, value in values.items()}

    found, runs, lost = lockstep({"setup": (-0.8, 0.8), "period": (2.0, 8.4)}, run_round, 0.05)
    assert not lost
    assert found["setup"][1] < 0.12 <= found["setup"][0]
    assert found["period"][1] < 4.4 <= found["period"][0]
    assert len(rounds) == max(len(runs["setup"]), len(runs["period"]))
    assert all(len(values) >= 1 for values in rounds)


def test_lockstep_needs_every_result():
    with pytest.raises(ProbeError, match="no result"):
        lockstep({"a": (-1, 1), "b": (-1, 1)}, lambda values: {"a": True})


# ----------------------------------------------------------------------------
#  Stimulus
# ----------------------------------------------------------------------------

def changes(schedule, name):
    return [time for time, _ in schedule.steps[name][1:]]


@pytest.mark.parametrize("mode, sign", [("setup", -1), ("hold", 1)])
def test_group_edge_sits_at_the_skew(mode, sign):
    deck = Deck([(f"{mode}_we", 0.3e-9)])
    tested = deck.schedule.rises[deck.first[f"{mode}_we"]]
    assert any(abs(time - (tested + sign * 0.3e-9)) < 1e-15 for time in changes(deck.schedule, "WE"))


def test_setup_group_arrives_from_its_complement():
    deck = Deck([("setup_d", 0.2e-9)])
    tested = deck.schedule.rises[deck.first["setup_d"]]
    pattern = timing.walsh(1)
    for bit in (0, 1):
        steps = deck.schedule.steps[f"D{bit}"]
        before = [value for time, value in steps if time < tested - 0.2e-9][-1]
        after = [value for time, value in steps if time <= tested][-1]
        assert (before, after) == (1 - pattern[bit], pattern[bit])


def test_untested_inputs_change_halfway():
    deck = Deck([("setup_d", 0.2e-9)])
    rises = deck.schedule.rises
    write = deck.first["setup_d"]
    assert (rises[write - 1] + rises[write]) / 2 in changes(deck.schedule, "WE")


def test_clock_tests_shape_the_clock():
    deck = Deck([("high", 1.3e-9), ("low", 0.7e-9), ("period", 4.0e-9)])
    rises, falls = deck.schedule.rises, deck.schedule.falls
    high, low, period = deck.first["high"], deck.first["low"], deck.first["period"]
    assert falls[high] - rises[high] == pytest.approx(1.3e-9)
    assert rises[low + 1] - falls[low] == pytest.approx(0.7e-9)
    assert rises[period + 2] - rises[period + 1] == pytest.approx(4.0e-9)
    assert falls[period + 1] - rises[period + 1] == pytest.approx(2.0e-9)


def test_sleep_test_expects_drain_then_active():
    deck = Deck([("setup_sleep", 0.1e-9)])
    first = deck.first["setup_sleep"]
    assert deck.states[first:first + 2] == ["DRAIN", "ACTIVE"]


def test_patterns_differ_from_each_other_and_each_inverse():
    rows = [timing.walsh(row) for row in range(1, 16)]
    for index, row in enumerate(rows):
        assert 0 < sum(row) < s.BITS
        for other in rows[index + 1:]:
            assert row != other and row != timing.inverse(other)


def test_each_deck_orders_address_and_sleep_tests_last():
    for order in timing.DECKS.values():
        groups = [kind.split("_")[1] if "_" in kind else None for kind in order]
        assert groups.count("a") <= 1
        assert all(group == "sleep" for group in groups[groups.index("sleep"):])
        if "a" in groups:
            assert groups.index("a") == groups.index("sleep") - 1
    listed = [kind for order in timing.DECKS.values() for kind in order]
    assert sorted(listed) == sorted(timing.FIGURES)


def reads_with_address(test, swapped):
    """Data of the two reads of an ideal macro, with every access on the other word if swapped."""
    words = dict(test.words)
    (word, other), pattern = list(test.words), test.reads[0][1]
    if swapped:
        word, other = other, word
    words[word] = pattern
    return [words[word], words[other]]


def test_address_swap_fails_the_reads():
    deck = Deck([("setup_a", 0.1e-9)])
    test = deck.tests[0]
    expected = [data for _, data in test.reads]
    assert reads_with_address(test, swapped=False) == expected
    assert reads_with_address(test, swapped=True) != expected


def test_reads_differ_from_the_data_left_on_q():
    deck = Deck([(kind, 0.5e-9 if "_" in kind else 3e-9) for kind in timing.DECKS["inputs"]])
    left = [0] * s.BITS
    for test in deck.tests:
        for _, data in test.reads:
            assert data != left
            left = data


def test_too_many_access_tests_fail():
    with pytest.raises(ValueError):
        Deck([("setup_d", 0.1e-9)] * (timing.ACCESS_TESTS + 1))


def test_tests_of_a_deck_use_their_own_words():
    deck = Deck([(kind, 0.5e-9 if "_" in kind else 3e-9) for kind in timing.DECKS["inputs"]])
    words = [word for test in deck.tests for word in test.words]
    assert len(words) == len(set(words))


# ----------------------------------------------------------------------------
#  Simulator output
# ----------------------------------------------------------------------------

def case(name):
    return (CASES / name).read_text()


def test_round_output_read():
    results = read_round(case("timing_round.txt"), ["setup_cs", "hold_cs"])
    assert results["setup_cs"] == (True, pytest.approx(0.1525e-9))
    assert results["hold_cs"] == (False, pytest.approx(-0.2475e-9))


@pytest.mark.parametrize("text", [
    "errors_x = 0\n meas tran x_q1_0 find v(q0) at=9.99e-08 failed!\n",
    "Error: measure  x_clock  when(WHEN) : out of interval\nerrors_x = 0\n",
    "doAnalyses: TRAN:  Timestep too small; time = 5.3e-08, timestep = 1.25e-19: trouble with node\n",
    "Warning: vector x_q0 is not available\nError: no such vector x_q0\n",
    "Warning: .ic for non-existent node xmacro.xcore.xarray.xr0c0_q\n",
])
def test_garbled_output_fails(text):
    with pytest.raises(ProbeError):
        check_log(text, 0)


def test_clean_output_with_error_status_fails():
    with pytest.raises(ProbeError, match="status"):
        check_log(case("timing_round.txt"), 1)
    check_log(case("timing_round.txt"), 0)


@pytest.mark.parametrize("text, message", [
    ("errors_x = 0\n", "printed 0 times"),
    ("pin_x = 1e-10\npin_x = 2e-10\n", "printed 2 times"),
    ("pin_x = \n", "not a number"),
    ("pin_x = nan\n", "nan"),
])
def test_missing_or_garbled_figure_fails(text, message):
    with pytest.raises(ProbeError, match=message):
        printed(text, "pin_x")


@pytest.mark.parametrize("value", ["-1", "0.5"])
def test_error_count_must_be_a_count(value):
    with pytest.raises(ProbeError):
        error_count(f"errors_x = {value}\n", "errors_x")


def test_truncated_round_fails():
    text = case("timing_round.txt")
    with pytest.raises(ProbeError):
        read_round(text[:text.index("errors_hold_cs")], ["setup_cs", "hold_cs"])


def test_seeded_brackets_follow_each_figure(tmp_path):
    seeds = tmp_path / "seeds.txt"
    seeds.write_text("setup_d -5e-11\nhold_d 1.5e-10\n")
    brackets = timing.seeded(["setup_d", "hold_d"], str(seeds), 0.2e-9)
    assert brackets["setup_d"] == (pytest.approx(-0.25e-9), pytest.approx(0.15e-9))
    assert brackets["hold_d"] == (pytest.approx(-0.05e-9), pytest.approx(0.35e-9))
    with pytest.raises(ProbeError, match="no seed"):
        timing.seeded(["setup_a"], str(seeds))
    with pytest.raises(ProbeError, match="no seeds"):
        timing.seeded(["setup_d"], str(tmp_path / "missing.txt"))
