# ============================================================================
#  test_model.py    tests of the model bench, model and corner sets
# ============================================================================

import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "rtl"))

import gen_corners  # noqa: E402
import model  # noqa: E402
from model import (BenchError, error_pct, figure, hold_voltage, mismatch_header, read_number,  # noqa: E402
                   recovery_constant, settled_level, time_constant, uncounted_ns, worst_access,
                   worst_critical)

CORNER_CASES = ROOT / "tests" / "cases" / "model_corners"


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


def test_read_number_takes_whole_numbers():
    assert read_number("first_read = 2.000000e+00\n", "first_read") == 2
    with pytest.raises(BenchError):
        read_number("first_read = 1.5\n", "first_read")


@pytest.mark.parametrize("line", [
    "doAnalyses: TRAN:  Timestep too small; time = 7.31294e-08, timestep = 1.25e-22",
    " meas tran x0_3 when v(q3)=6.000000e-01 td=3.300000e-07 cross=1 failed!",
    "Error: measure  ready_rise  when(WHEN) : out of interval",
    "tran simulation(s) aborted",
    "Warning: .ic v(xcore.xarray.xr0c0_q): non-existent node",
    "Warning: source stepping failed",
])
def test_log_with_failure_fails(line):
    with pytest.raises(BenchError):
        model.check_log(f"active_errors = 0\n{line}\nwake_ns = 71.5\n", "macro.log")


def test_clean_log_passes():
    model.check_log("active_errors = 0\nNote: Dynamic gmin stepping completed\nwake_ns = 71.5\n", "macro.log")


# ----------------------------------------------------------------------------
#  Rail time constants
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


@pytest.mark.parametrize("initial, tau", [(0.805, 2e-9), (0.0, 2.3e-9)])
def test_recovery_constant_of_exponential_is_its_time_constant(initial, tau):
    times, voltages = _rail(1.5e-9, initial, 1.2, tau)
    assert recovery_constant(times, voltages, 1.5e-9, 1.2, 1.14) == pytest.approx(tau, rel=0.01)


def test_recovery_constant_of_ramp_meets_it_at_the_level():
    # 0 to 1.2 V in 4 ns, then flat: 95% at 3.8 ns, ln(20) time constants
    times = np.arange(0.0, 20e-9, 10e-12)
    voltages = np.clip(1.2 * (times - 1e-9) / 4e-9, 0.0, 1.2)
    tau = recovery_constant(times, voltages, 1e-9, 1.2, 1.14)
    assert tau == pytest.approx(3.8e-9 / math.log(20.0), rel=0.01)
    assert time_constant(times, voltages, 1e-9, 1.2) == pytest.approx(4e-9 * (1 - math.exp(-1.0)), rel=0.01)


@pytest.mark.parametrize("level", [1.2, 1.25, 0.7])
def test_recovery_constant_level_outside_the_swing_fails(level):
    times, voltages = _rail(1e-9, 0.8, 1.2, 2e-9)
    with pytest.raises(BenchError):
        recovery_constant(times, voltages, 1e-9, 1.2, level)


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


def _decay(tau, stop=10e-3):
    times = np.concatenate([[0.0], np.geomspace(1e-9, stop, 300)])
    return times, 0.667 + (1.08 - 0.667) * np.exp(-times / tau)


def test_settled_level_of_settled_rail():
    times, voltages = _decay(1e-3)
    level = settled_level(times, voltages, 10e-3, 1e-3, 2e-3)
    assert level == pytest.approx(0.667 + 0.413 * math.exp(-10), abs=1e-6)


@pytest.mark.parametrize("tau", [2.5e-3, 5e-3])
def test_settled_level_of_moving_rail_fails(tau):
    # 2.5 ms: 4 mV in the last millisecond; 5 ms: 20 mV
    times, voltages = _decay(tau)
    with pytest.raises(BenchError):
        settled_level(times, voltages, 10e-3, 1e-3, 2e-3)


@pytest.mark.parametrize("end, window", [(11e-3, 1e-3), (1e-3, 2e-3)])
def test_settled_level_outside_waveform_fails(end, window):
    times, voltages = _decay(1e-3)
    with pytest.raises(BenchError):
        settled_level(times, voltages, end, window, 2e-3)


# ----------------------------------------------------------------------------
#  Hold voltage
# ----------------------------------------------------------------------------

def _ncurve(voltage, high, low, rail=0.6):
    """N-curve through 0, rail/2 and rail, scaled so its peaks are `high` and `low`."""
    x = voltage / rail
    shape = x * (x - 0.5) * (x - 1.0)
    positive, negative = shape.max(), shape.min()
    return np.where(shape > 0, shape / positive * high, shape / negative * low)


def test_worst_critical_picks_smaller_peak_in_both_orders():
    voltage = np.linspace(0.0, 0.6, 81)
    strong = _ncurve(voltage, 300e-9, -250e-9)
    weak = _ncurve(voltage, 400e-9, -60e-9)
    for table, index in ((np.column_stack([strong, weak]), 1), (np.column_stack([weak, strong]), 0)):
        current, column = worst_critical(voltage, table)
        assert current == pytest.approx(60e-9, rel=1e-3)
        assert column == index


def test_worst_critical_of_positive_peak():
    voltage = np.linspace(0.0, 0.6, 81)
    table = np.column_stack([_ncurve(voltage, 90e-9, -200e-9), _ncurve(voltage, 150e-9, -120e-9)])
    assert worst_critical(voltage, table) == (pytest.approx(90e-9, rel=1e-3), 0)


@pytest.mark.parametrize("change", ["nan", "one_column", "no_columns", "peak_at_end"])
def test_worst_critical_bad_table_fails(change):
    voltage = np.linspace(0.0, 0.6, 81)
    table = np.column_stack([_ncurve(voltage, 300e-9, -250e-9)] * 3)
    if change == "nan":
        table[40, 1] = math.nan
    elif change == "one_column":
        table = table[:, 0]
    elif change == "no_columns":
        table = table[:, :0]
    elif change == "peak_at_end":
        table[-1, 2] = 1e-6
    with pytest.raises(BenchError):
        worst_critical(voltage, table)


def _margin(hold, slope=0.03):
    return lambda rail: 50e-9 * math.exp((rail - hold) / slope)


@pytest.mark.parametrize("hold", [0.215, 0.43, 0.97])
def test_hold_voltage_of_known_margin(hold):
    assert hold_voltage(_margin(hold), 0.1, 1.2) == pytest.approx(hold, abs=1e-3)


def test_hold_voltage_at_other_limit():
    # twice the current is reached one slope times ln 2 higher
    assert hold_voltage(_margin(0.43), 0.1, 1.2, limit=100e-9) == pytest.approx(0.43 + 0.03 * math.log(2), abs=1e-3)


@pytest.mark.parametrize("hold", [0.05, 1.3])
def test_hold_voltage_outside_range_fails(hold):
    with pytest.raises(BenchError):
        hold_voltage(_margin(hold), 0.1, 1.2)


def test_hold_voltage_not_finite_fails():
    with pytest.raises(BenchError):
        hold_voltage(lambda rail: math.nan, 0.1, 1.2)


HEADER = """* ss
.lib /pdk/models/cornerMOSlv.lib mos_ss
.lib /pdk/models/cornerMOShv.lib mos_ss
.lib /pdk/models/cornerRES.lib res_wcs
.option seed=1 method=gear reltol=1e-4
.temp -40
"""


def test_mismatch_header_switches_lv_section_and_seed():
    text = mismatch_header(HEADER, 7)
    assert ".lib /pdk/models/cornerMOSlv.lib mos_ss_mismatch\n" in text
    assert ".lib /pdk/models/cornerMOShv.lib mos_ss\n" in text
    assert ".option seed=7 method=gear reltol=1e-4" in text


def test_mismatch_header_adds_missing_seed():
    text = mismatch_header(HEADER.replace("seed=1 ", ""), 3)
    assert re.search(r"(?m)^\.option seed=3$", text)


@pytest.mark.parametrize("text", [HEADER.replace("cornerMOSlv", "cornerMOShv"),
                                  HEADER.replace("mos_ss\n.lib", "mos_ss_mismatch\n.lib", 1),
                                  HEADER + ".option seed=2\n", ""])
def test_mismatch_header_bad_header_fails(text):
    with pytest.raises(BenchError):
        mismatch_header(text, 1)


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


def test_error_relative_to_transistors():
    assert error_pct(80.0, 100.0) == pytest.approx(20.0)
    assert error_pct(100.0, 80.0) == pytest.approx(25.0)
    assert error_pct(72.6, 72.6) == 0.0


@pytest.mark.parametrize("model_value, transistors", [(72.6, 0.0), (0.0, 72.6), (-1.0, 72.6)])
def test_error_needs_positive_figures(model_value, transistors):
    with pytest.raises(BenchError):
        error_pct(model_value, transistors)


def test_uncounted_part_of_wake():
    edges = [130.0, 150.0]
    assert uncounted_ns(83.3, 1, edges, 50.3) == pytest.approx(3.6)
    assert uncounted_ns(103.3, 2, edges, 50.3) == pytest.approx(3.6)
    # no correct read: nothing is counted
    assert uncounted_ns(119.7, 0, edges, 50.3) == 119.7


@pytest.mark.parametrize("wake, first_read", [(83.3, 3), (83.3, -1), (83.3, 1.0), (78.0, 1)])
def test_uncounted_part_bad_input_fails(wake, first_read):
    with pytest.raises(BenchError):
        uncounted_ns(wake, first_read, [130.0, 150.0], 50.3)


# ----------------------------------------------------------------------------
#  Model in Icarus
# ----------------------------------------------------------------------------

def _compile(tmp_path, sources, top, defines=(), include=None):
    binary = tmp_path / f"{top}.vvp"
    command = ["iverilog", "-g2012", "-s", top, "-o", str(binary)]
    if include:
        command += ["-I", str(include)]
    subprocess.run(command + list(defines) + [str(source) for source in sources],
                   check=True, capture_output=True, text=True)
    done = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True)
    return done.stdout


def _model_wake(tmp_path, **overrides):
    defines = []
    for name, value in overrides.items():
        defines += ["-P", f"model_wake.{name}={value}"]
    return _compile(tmp_path, [ROOT / source for source in model.MODEL_SOURCES], "model_wake", defines)


def test_model_wakes_on_the_counted_edge(tmp_path):
    # request 50.3 ns, first accepted read at 130 ns, Q 3.6 ns later
    output = _model_wake(tmp_path)
    assert figure(output, "model_wake_ns") == pytest.approx(83.3, abs=0.01)
    assert read_number(output, "model_first_read") == 1
    assert figure(output, "model_request_vdda_v") == pytest.approx(0.804, abs=1e-3)


@pytest.mark.parametrize("tau_a, tau_p", [(2.0, 3.0), (4.0, 1.5)])
def test_model_rails_recover_on_their_time_constants(tmp_path, tau_a, tau_p):
    # VDDA from V_RET 0.804 V and VDDP from V_SLEEP_P 0 V, to 95% of 1.2 V
    output = _model_wake(tmp_path, TAU_A=tau_a, TAU_P=tau_p)
    assert figure(output, "model_vdda_recovery_ns") == pytest.approx(
        tau_a * math.log((1.2 - 0.804) / (0.05 * 1.2)), abs=2e-3)
    assert figure(output, "model_vddp_recovery_ns") == pytest.approx(tau_p * math.log(1.0 / 0.05), abs=2e-3)


def test_model_access_time_moves_wake(tmp_path):
    output = _model_wake(tmp_path, T_ACCESS=7.2)
    assert figure(output, "model_wake_ns") == pytest.approx(86.9, abs=0.01)


@pytest.mark.parametrize("hold, first_read", [(0.40, 1), (0.45, 0)])
def test_model_loses_data_below_hold_voltage(tmp_path, hold, first_read):
    # rail at 0.42 V: kept above a 0.40 V hold voltage, lost below 0.45 V
    output = _model_wake(tmp_path, V_RET=0.42, V_HOLD=hold)
    assert read_number(output, "model_first_read") == first_read
    wake = 83.3 if first_read else 170.0 - 50.3
    assert figure(output, "model_wake_ns") == pytest.approx(wake, abs=0.01)


def test_model_slow_rail_fails_reads(tmp_path):
    # VDDA short of 95 % of VDD at the first read, so the second read is the first correct one
    output = _model_wake(tmp_path, TAU_A=40.0)
    assert figure(output, "model_ready_vdda_v") < 0.95 * 1.2
    assert read_number(output, "model_first_read") == 2
    assert figure(output, "model_wake_ns") == pytest.approx(103.3, abs=0.01)


def test_model_rail_recovers_with_its_time_constant(tmp_path):
    # READY rises 60 ns after the header turns on (request 50.3 ns, edge 110 ns)
    output = _model_wake(tmp_path, TAU_A=20.0)
    expected = 1.2 + (0.804 - 1.2) * math.exp(-(110.0 - 70.0) / 20.0)
    assert figure(output, "model_ready_vdda_v") == pytest.approx(expected, abs=2e-3)


def test_model_supply_current_follows_state(tmp_path):
    output = _model_wake(tmp_path, I_SLEEP=0.7, I_IDLE=3.0, I_ACTIVE=90.0)
    assert figure(output, "model_asleep_ua") == 0.7
    assert figure(output, "model_idle_ua") == 3.0
    assert figure(output, "model_read_ua") == 90.0


def test_access_fault_triples_uncounted_wake(tmp_path):
    # the planted fault, applied to a copy of the model's sources
    copy = tmp_path / "tree"
    for source in model.MODEL_SOURCES:
        (copy / source).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / source, copy / source)
    patch = ROOT / "tests" / "faults" / "model_access_slow.patch"
    assert patch.read_text().startswith("Deliberate test bug")
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=copy, check=True)
    output = _compile(tmp_path, [copy / source for source in model.MODEL_SOURCES], "model_wake")
    wake = figure(output, "model_wake_ns")
    first_read = read_number(output, "model_first_read")
    assert uncounted_ns(wake, first_read, [130.0, 150.0], 50.3) == pytest.approx(3 * 3.6, abs=0.01)


def test_model_sleep_lasts_for_slow_decay(tmp_path):
    # a decay time constant of seconds runs as events, not as time steps
    output = _model_wake(tmp_path, TAU_SLEEP_A=2e9)
    assert figure(output, "model_request_vdda_v") == pytest.approx(0.804, abs=1e-3)


# ----------------------------------------------------------------------------
#  Corner parameter sets
# ----------------------------------------------------------------------------

def _corner_run(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(CORNER_CASES, run / "spec" / "model")
    return run


def _parameter_file(run, corner):
    return run / "spec" / "model" / corner / "model_parameters.txt"


def test_corners_written_for_every_corner(tmp_path):
    text = gen_corners.generate(_corner_run(tmp_path), "tests/cases/model_corners")
    assert "Generated by rtl/gen_corners.py" in text
    assert "tests/cases/model_corners" in text
    for corner in gen_corners.CORNERS:
        block = re.search(rf"`define TYRSLEEPRAM_{corner.upper()} \\\n((?:.*\\\n)*.*\n)", text)
        assert block, corner
        names = re.findall(r"\.([A-Z_]+)\(", block.group(1))
        assert names == gen_corners.PARAMETERS


def test_corners_take_values_of_their_own_corner(tmp_path):
    run = _corner_run(tmp_path)
    path = _parameter_file(run, "ss")
    path.write_text(re.sub(r"(?m)^T_ACCESS\s*=.*$", "T_ACCESS    = 9.876", path.read_text()))
    text = gen_corners.generate(run)
    ss = text.split("`define TYRSLEEPRAM_SS")[1].split("`define")[0]
    assert ".T_ACCESS(9.876)" in ss
    assert text.count("9.876") == 1


def test_corner_set_picks_a_corner_in_icarus(tmp_path):
    include = tmp_path / "include"
    include.mkdir()
    (include / "tyrsleepram_corners.svh").write_text(gen_corners.generate(_corner_run(tmp_path)))
    top = tmp_path / "pick.sv"
    top.write_text("""`timescale 1ns/1ps
`include "tyrsleepram_corners.svh"
module pick;
    logic clk = 0, rst_n = 0, sleep = 0, cs = 0, we = 0, ready;
    logic [3:0] a = 0;
    logic [15:0] d = 0, q;
    tyrsleepram_model #(`TYRSLEEPRAM_FS) ram (.*);
    initial begin
        $display("access = %0.6g", ram.T_ACCESS);
        $display("hold = %0.6g", ram.V_HOLD);
    end
endmodule
""")
    output = _compile(tmp_path, [top, ROOT / "rtl" / "tyrsleepram_model.sv", ROOT / "rtl" / "tyrsleep_seq.sv"],
                      "pick", include=include)
    _, values = gen_corners.read_parameters(_parameter_file(_corner_run(tmp_path / "again"), "fs"), "fs")
    assert figure(output, "access") == pytest.approx(values["T_ACCESS"], rel=1e-5)
    assert figure(output, "hold") == pytest.approx(values["V_HOLD"], rel=1e-5)


def test_committed_corner_sets_pick_every_corner(tmp_path):
    ports = ".clk, .rst_n, .sleep, .cs, .we, .a, .d, .q(), .ready()"
    instances = "\n".join(f"    tyrsleepram_model #(`TYRSLEEPRAM_{corner.upper()}) ram_{corner} ({ports});"
                           for corner in gen_corners.CORNERS)
    prints = "\n".join(f'        $display("{corner} = %0.6g", ram_{corner}.T_ACCESS);'
                        for corner in gen_corners.CORNERS)
    top = tmp_path / "every.sv"
    top.write_text(f"""`timescale 1ns/1ps
`include "tyrsleepram_corners.svh"
module every;
    logic clk = 0, rst_n = 0, sleep = 0, cs = 0, we = 0;
    logic [3:0] a = 0;
    logic [15:0] d = 0;
{instances}
    initial begin
{prints}
    end
endmodule
""")
    output = _compile(tmp_path, [top, ROOT / "rtl" / "tyrsleepram_model.sv", ROOT / "rtl" / "tyrsleep_seq.sv"],
                      "every", include=ROOT / "rtl")
    for corner in gen_corners.CORNERS:
        assert 1.0 < figure(output, corner) < 6.0


@pytest.mark.parametrize("change", ["missing_corner", "missing_name", "twice", "garbled", "nan",
                                    "unknown", "wrong_corner", "no_title", "fraction", "empty"])
def test_corners_bad_input_fails(tmp_path, change):
    run = _corner_run(tmp_path)
    path = _parameter_file(run, "ff")
    text = path.read_text()
    if change == "missing_corner":
        shutil.rmtree(path.parent)
    elif change == "missing_name":
        text = re.sub(r"(?m)^V_HOLD\s*=.*\n", "", text)
    elif change == "twice":
        text += "V_RET = 0.7\n"
    elif change == "garbled":
        text = text.replace("I_SLEEP     = ", "I_SLEEP     = 0.x")
    elif change == "nan":
        text = re.sub(r"(?m)^TAU_A\s*=.*$", "TAU_A = nan", text)
    elif change == "unknown":
        text += "T_WAKE = 3\n"
    elif change == "wrong_corner":
        text = text.replace("# corner ff,", "# corner ss,")
    elif change == "no_title":
        text = text.split("\n", 1)[1]
    elif change == "fraction":
        text = re.sub(r"(?m)^N_WAKE\s*=.*$", "N_WAKE = 2.5", text)
    elif change == "empty":
        text = ""
    if path.parent.exists():
        path.write_text(text)
    with pytest.raises(gen_corners.CornerError):
        gen_corners.generate(run)


def test_bench_passes_every_corner_parameter():
    core = {"sleep_p": 0.0, "tau_a": 2e-9, "tau_p": 2.4e-9, "tau_sleep_a": 6e-5, "tau_sleep_p": 3.7e-8}
    read = {"access_ns": 2.5, "idle_ua": 0.13, "active_ua": 99.7}
    parameters = model.model_parameters(1.2, 0.804, 0.419, core, 0.008, read)
    assert list(parameters) == gen_corners.PARAMETERS
    assert parameters["TAU_A"] == pytest.approx(2.0)
    assert parameters["TAU_SLEEP_A"] == pytest.approx(60000.0)


def test_bench_parameter_file_reads_back(tmp_path):
    settings = {"corner": "sf", "vdd": 1.08, "temp": -40.0}
    parameters = {name: 1.5 for name in gen_corners.PARAMETERS}
    parameters["N_WAKE"] = 2
    path = tmp_path / "model_parameters.txt"
    model.write_parameters(path, settings, parameters, True)
    conditions, values = gen_corners.read_parameters(path, "sf")
    assert values == parameters
    assert conditions == "1.08 V, -40 C, extracted array"
