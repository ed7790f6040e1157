# ============================================================================
#  test_seq_flow.py    report parsing of the sequencer flow
# ============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(ROOT / "flow"))

from seq_flow import (ReportError, corner_slack, drc_report_violations,  # noqa: E402
                      route_violations)


def case(name):
    return (CASES / name).read_text()


# ----------------------------------------------------------------------------
#  Routing
# ----------------------------------------------------------------------------

def test_route_log_takes_last_iteration():
    assert route_violations(case("seq_flow_route.txt")) == 0


def test_route_log_with_violations_left():
    text = case("seq_flow_route.txt").replace("Number of violations = 0.", "Number of violations = 3.")
    assert route_violations(text) == 3


def test_route_log_without_count():
    text = "\n".join(line for line in case("seq_flow_route.txt").splitlines() if "DRT-0199" not in line)
    with pytest.raises(ReportError, match="no violation count"):
        route_violations(text)


def test_route_log_cut_before_completion():
    text = case("seq_flow_route.txt").replace("[INFO DRT-0198] Complete detail routing.", "")
    with pytest.raises(ReportError, match="completed"):
        route_violations(text)


def test_route_log_garbled_count():
    text = case("seq_flow_route.txt").replace("Number of violations = 0.", "Number of violations = many.")
    with pytest.raises(ReportError, match="unreadable"):
        route_violations(text)


def test_drc_report_entries():
    assert drc_report_violations(case("seq_flow_drc.rpt")) == 2
    assert drc_report_violations("") == 0


def test_drc_report_garbled():
    with pytest.raises(ReportError):
        drc_report_violations(case("seq_flow_drc.rpt") + "Segmentation fault\n")


# ----------------------------------------------------------------------------
#  Corner slack
# ----------------------------------------------------------------------------

def test_corner_slack_known_report():
    slack = corner_slack(case("seq_flow_corner_slack.rpt"))
    assert slack == {"slow": pytest.approx(0.7298), "fast": pytest.approx(0.2289)}


@pytest.mark.parametrize("setup, hold, worst", [(-0.40, 0.20, -0.40), (0.20, -0.40, -0.40),
                                                (3.00, 1.50, 1.50), (1.50, 3.00, 1.50)])
def test_corner_slack_takes_worst_in_either_order(setup, hold, worst):
    text = (f"corner slow setup worst_slack {setup}\ncorner slow hold  worst_slack {hold}\n"
            f"corner fast hold  worst_slack {hold + 1}\ncorner fast setup worst_slack {setup + 1}\n")
    slack = corner_slack(text)
    assert slack["slow"] == pytest.approx(worst)
    assert slack["fast"] == pytest.approx(worst + 1)


def test_corner_slack_keeps_corners_apart():
    text = case("seq_flow_corner_slack.rpt").replace("slow hold  worst_slack 0.7298",
                                                     "slow hold  worst_slack -0.0500")
    slack = corner_slack(text)
    assert slack["slow"] == pytest.approx(-0.05)
    assert slack["fast"] == pytest.approx(0.2289)


def test_corner_slack_missing_hold_line():
    text = "\n".join(line for line in case("seq_flow_corner_slack.rpt").splitlines()
                     if not line.startswith("corner fast hold"))
    with pytest.raises(ReportError, match="hold at fast"):
        corner_slack(text)


def test_corner_slack_empty_report():
    with pytest.raises(ReportError):
        corner_slack("")


@pytest.mark.parametrize("garbled", ["corner fast hold  worst_slack INF", "corner fast hold  worst_slack nan",
                                     "corner fast hold  worst_slack 1e+30", "corner fast hold",
                                     "fast hold 0.2289", "corner fast skew  worst_slack 0.2289"])
def test_corner_slack_garbled_line(garbled):
    text = case("seq_flow_corner_slack.rpt").replace("corner fast hold  worst_slack 0.2289", garbled)
    with pytest.raises(ReportError):
        corner_slack(text)
