# ============================================================================
#  test_seq_logic.py    figure parsing of the sequencer logic runs
# ============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(ROOT / "benches"))

from seq_logic import OutputError, figures  # noqa: E402

BENCH = ("failures", "checks")
RESET = ("unknown_outputs", "checked_outputs")


def case(name):
    return (CASES / name).read_text()


# ----------------------------------------------------------------------------
#  Known output
# ----------------------------------------------------------------------------

def test_bench_output():
    assert figures(case("seq_bench_good.txt"), BENCH) == {"failures": 0, "checks": 721}


def test_failing_bench_output_keeps_its_count():
    assert figures(case("seq_bench_failing.txt"), BENCH) == {"failures": 17, "checks": 706}


def test_reset_output():
    assert figures(case("seq_reset_good.txt"), RESET) == {"unknown_outputs": 0, "checked_outputs": 30}


# ----------------------------------------------------------------------------
#  Missing and garbled output
# ----------------------------------------------------------------------------

def test_missing_failures_line():
    text = "\n".join(line for line in case("seq_bench_good.txt").splitlines()
                     if not line.startswith("failures"))
    with pytest.raises(OutputError, match="failures"):
        figures(text, BENCH)


def test_missing_unknown_outputs_line():
    text = case("seq_reset_good.txt").replace("unknown_outputs = 0\n", "")
    with pytest.raises(OutputError, match="unknown_outputs"):
        figures(text, RESET)


def test_empty_output():
    with pytest.raises(OutputError):
        figures("", BENCH)


@pytest.mark.parametrize("garbled", ["failures = ", "failures = x", "failures = -1", "failures = 0.5",
                                     "failures = 1e3"])
def test_garbled_failures_line(garbled):
    text = case("seq_bench_good.txt").replace("failures = 0", garbled)
    with pytest.raises(OutputError):
        figures(text, BENCH)


def test_truncated_reset_line():
    text = case("seq_reset_good.txt").replace("unknown_outputs = 0", "unknown_outp")
    with pytest.raises(OutputError):
        figures(text, RESET)


def test_figure_printed_twice():
    text = case("seq_bench_good.txt") + "failures = 0\n"
    with pytest.raises(OutputError, match="twice"):
        figures(text, BENCH)
