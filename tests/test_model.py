# ============================================================================
#  test_model.py    tests of the model bench's measurements
# ============================================================================

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402
from model import BenchError, figure, time_constant, wake_error_pct, worst_access  # noqa: E402


# ----------------------------------------------------------------------------
#  Printed figures
# ----------------------------------------------------------------------------

def test_figure_reads_simulator_echo():
    text = "header_on           =  2.119174e-09\nheader_on_s = 2.11917E-09\nwake_ns = 72.6\n"
    assert figure(text, "header_on_s") == pytest.approx(2.11917e-9)
    assert figure(text, "wake_ns") == 72.6


@pytest.mark.parametrize("text", [
    "",
    "wake_ns = 72.6\nwake_ns = 73.0\n",
    "wake_ns = \n",
    "wake_ns = 7x2\n",
    "wake_ns = nan\n",
    "wake_ns = $&wake\n",
    "model_wake_ns = 72.6\n",
])
def test_figure_missing_or_garbled_fails(text):
    with pytest.raises(BenchError):
        figure(text, "wake_ns")


@pytest.mark.parametrize("line", [
    "doAnalyses: TRAN:  Timestep too small; time = 7.31294e-08, timestep = 1.25e-22",
    " meas tran x0_3 when v(q3)=6.000000e-01 td=3.300000e-07 cross=1 failed!",
    "Error: measure  ready_rise  when(WHEN) : out of interval",
    "tran simulation(s) aborted",
    "Warning: .ic v(xcore.xarray.xr0c0_q): non-existent node",
])
def test_log_with_failure_fails(line):
    with pytest.raises(BenchError):
        model.check_log(f"active_errors = 0\n{line}\nwake_ns = 71.5\n", "macro.log")


def test_clean_log_passes():
    model.check_log("active_errors = 0\nNote: Dynamic gmin stepping completed\nwake_ns = 71.5\n", "macro.log")


# ----------------------------------------------------------------------------
#  Rail time constant
# ----------------------------------------------------------------------------

def _rail(start, initial, final, tau, stop=30e-9, step=10e-12):
    times = np.arange(0.0, stop, step)
    voltages = np.where(times < start, initial,
                        final + (initial - final) * np.exp(-(times - start) / tau))
    return times, voltages


@pytest.mark.parametrize("initial, tau", [(0.805, 2e-9), (0.0, 2.3e-9), (0.6, 4.5e-9)])
def test_time_constant_of_exponential(initial, tau):
    times, voltages = _rail(1.5e-9, initial, 1.2, tau)
    assert time_constant(times, voltages, 1.5e-9, 1.2) == pytest.approx(tau, rel=0.01)


def test_time_constant_counts_from_header_turn_on():
    times, voltages = _rail(1e-9, 0.8, 1.2, 2e-9)
    delayed = time_constant(times, voltages, 0.0, 1.2)
    assert delayed == pytest.approx(3e-9, rel=0.01)


def test_time_constant_of_falling_rail():
    times, voltages = _rail(1e-9, 1.2, 0.0, 1e-9)
    assert time_constant(times, voltages, 1e-9, 0.0) == pytest.approx(1e-9, rel=0.01)


def test_time_constant_needs_recovery():
    times, voltages = _rail(1e-9, 0.8, 1.0, 2e-9)
    with pytest.raises(BenchError):
        time_constant(times, voltages, 1e-9, 1.2)


@pytest.mark.parametrize("change", ["short", "nan", "backwards", "settled", "late_start", "lengths"])
def test_time_constant_bad_waveform_fails(change):
    times, voltages = _rail(1e-9, 0.8, 1.2, 2e-9)
    start, final = 1e-9, 1.2
    if change == "short":
        times, voltages = times[:2], voltages[:2]
    elif change == "nan":
        voltages[500] = math.nan
    elif change == "backwards":
        times[700] = times[690]
    elif change == "settled":
        voltages = np.full_like(times, 1.195)
    elif change == "late_start":
        start = 1.0
    elif change == "lengths":
        voltages = voltages[:-1]
    with pytest.raises(BenchError):
        time_constant(times, voltages, start, final)


# ----------------------------------------------------------------------------
#  Access and agreement
# ----------------------------------------------------------------------------

def test_worst_access_in_both_orders():
    edges = {0: 100e-9, 1: 140e-9}
    early, late = (0, 103.2e-9), (1, 143.7e-9)
    assert worst_access([early, late], edges) == pytest.approx(3.7e-9)
    assert worst_access([late, early], edges) == pytest.approx(3.7e-9)


@pytest.mark.parametrize("crossings", [[], [(0, 99e-9)], [(2, 103e-9)], [(0, 125e-9)]])
def test_worst_access_bad_crossings_fail(crossings):
    with pytest.raises(BenchError):
        worst_access(crossings, {0: 100e-9, 1: 140e-9})


def test_wake_error_relative_to_transistors():
    assert wake_error_pct(80.0, 100.0) == pytest.approx(20.0)
    assert wake_error_pct(100.0, 80.0) == pytest.approx(25.0)
    assert wake_error_pct(72.6, 72.6) == 0.0


@pytest.mark.parametrize("model_ns, transistors_ns", [(72.6, 0.0), (0.0, 72.6), (-1.0, 72.6)])
def test_wake_error_needs_positive_times(model_ns, transistors_ns):
    with pytest.raises(BenchError):
        wake_error_pct(model_ns, transistors_ns)


# ----------------------------------------------------------------------------
#  Model in Icarus
# ----------------------------------------------------------------------------

def _model_wake(tmp_path, **overrides):
    parameters = {"TAU_SLEEP_A": 200.0}
    parameters.update(overrides)
    defines = []
    for name, value in parameters.items():
        defines += ["-P", f"model_wake.{name}={value}"]
    binary = tmp_path / "model_wake.vvp"
    sources = [str(ROOT / source) for source in model.MODEL_SOURCES]
    subprocess.run(["iverilog", "-g2012", "-s", "model_wake", "-o", str(binary)] + defines + sources,
                   check=True, capture_output=True, text=True)
    done = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True)
    return done.stdout


def test_model_wakes_on_the_counted_edge(tmp_path):
    # request 61 ns, first accepted read at 130 ns, Q 3.6 ns later
    output = _model_wake(tmp_path)
    assert figure(output, "model_wake_ns") == pytest.approx(72.6, abs=0.01)
    assert figure(output, "model_request_vdda_v") == pytest.approx(0.805, abs=1e-3)


def test_model_access_time_moves_wake(tmp_path):
    output = _model_wake(tmp_path, T_ACCESS=7.2)
    assert figure(output, "model_wake_ns") == pytest.approx(76.2, abs=0.01)


def test_model_loses_data_below_hold_voltage(tmp_path):
    # no correct read: end of the run less the request
    output = _model_wake(tmp_path, V_RET=0.3)
    assert figure(output, "model_wake_ns") == pytest.approx(310.0 - 61.0, abs=0.01)


def test_model_slow_rail_fails_reads(tmp_path):
    # VDDA short of 95 % of VDD at the first read, so the second read is the first correct one
    output = _model_wake(tmp_path, TAU_A=40.0)
    assert figure(output, "model_ready_vdda_v") < 0.95 * 1.2
    assert figure(output, "model_wake_ns") == pytest.approx(92.6, abs=0.01)
