# ============================================================================
#  test_decks.py    macro deck timelines and the rw bench's choice
# ============================================================================

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import gen_decks  # noqa: E402
import rw  # noqa: E402
import stimulus as s  # noqa: E402


def stored():
    return [s.checkerboard(word) for word in range(s.WORDS)]


def test_hot_reads_toggle_every_bit_and_read_both_values_of_each_end_word():
    memory = stored()
    previous = [0] * s.BITS
    values_read = {}
    for index, (write, word, data) in enumerate(gen_decks.hot_accesses()):
        if write:
            memory[word] = data
            continue
        assert data == memory[word]
        toggled = sum(a != b for a, b in zip(data, previous))
        # the first read starts from Q cleared after reset, so half its bits move
        assert toggled == (s.BITS // 2 if index == 0 else s.BITS)
        values_read.setdefault(word, set()).add(tuple(data))
        previous = data
    assert sorted(values_read) == [0, s.WORDS - 1]
    for word, seen in values_read.items():
        assert seen == {tuple(s.checkerboard(word)), tuple(s.checkerboard(word, inverse=True))}


@pytest.mark.parametrize("corner, temperature, hot", [
    ("ss", "-40", False), ("ss", "105", True), ("ss", "105.0", True),
    ("fs", "105", False), ("ff", "105", False), ("tt", "27", False),
    ("ss_cold", "105", False),
])
def test_rw_runs_the_short_read_only_away_from_its_corners_temperature(corner, temperature, hot):
    assert rw.hot_access_only(corner, temperature) is hot


def test_wake_timeline_reads_the_words_asked_for_at_its_period():
    words = list(range(s.WORDS))
    timeline, request, ready, edges = gen_decks.wake_timeline(words, period=gen_decks.RW_PERIOD)
    assert len(edges) == s.WORDS
    assert all(b - a == pytest.approx(gen_decks.RW_PERIOD) for a, b in zip(edges, edges[1:]))
    assert request < ready < edges[0]
    # ready edge plus settle, with the count of WAKE edges after the request's sampling edge
    assert edges[0] - request == pytest.approx((gen_decks.WAKE_EDGES + 2) * gen_decks.RW_PERIOD
                                               - s.SLEEP_LAUNCH)


def test_wake_deck_stops_after_its_reads_and_caps_its_step():
    text = gen_decks.wake_deck(True)
    tran = [line for line in text.splitlines() if line.startswith("tran ")]
    assert len(tran) == 1 and tran[0].split()[-1] == gen_decks.WAKE_STEP
    timeline, request, _, edges = gen_decks.wake_timeline()
    assert len(edges) == gen_decks.WAKE_READS
    assert float(tran[0].split()[2]) == pytest.approx(timeline.end())
