# ============================================================================
#  test_stimulus.py    clocked stimulus of the macro decks
# ============================================================================

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import stimulus as s  # noqa: E402


def sleep_steps(timeline):
    return timeline.steps["SLEEP"]


def test_sleep_launched_after_the_rising_edge_ahead_of_its_sampling_edge():
    timeline = s.Timeline(state="ACTIVE", flops={})
    first = timeline.edge(s.IDLE)
    timeline.edge(s.IDLE, state="DRAIN")
    time, level = sleep_steps(timeline)[-1]
    assert level == 1
    assert time == pytest.approx(first + s.SLEEP_LAUNCH)


def test_wake_request_follows_the_restart_edge():
    timeline = s.Timeline(state="SLEEP", flops={})
    timeline.hold(20e-9)
    timeline.edge(s.IDLE)
    restart = timeline.edge(s.IDLE)
    timeline.edge(s.IDLE, state="WAKE")
    time, level = sleep_steps(timeline)[-1]
    assert level == 0
    assert time == pytest.approx(restart + s.SLEEP_LAUNCH)
    # a falling-edge launch would sit half a period later
    assert time < restart + s.PERIOD / 2


def test_unreachable_state_stops_the_timeline():
    timeline = s.Timeline(state="ACTIVE", flops={})
    with pytest.raises(ValueError):
        timeline.edge(s.IDLE, state="SLEEP")


def test_pwl_edges_take_the_bench_edge_time():
    text = s._pwl("Vx", "x_source", [(0.0, 0), (5e-9, 1)])
    assert "5.0000e-09 0" in text
    assert f"{5e-9 + s.EDGE:.4e} {{vdd}}" in text
