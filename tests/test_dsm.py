# ============================================================================
#  test_dsm.py    tests of the margin measurement code
# ============================================================================

import math
import os
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from dsm import (NoCrossing, OutputError, branch_peak, critical_current, crossing_time, fit_cubic,
                 read_columns, read_sweep, trace_separatrix)
from dsm.spice import Session, SimulationError, deck_head, failures, printed, run, values

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
FIXTURES = Path(__file__).parent / "fixtures"
sys.path.insert(0, str(ROOT / "benches"))

import icrit  # noqa: E402
import tcrit  # noqa: E402


# ----------------------------------------------------------------------------
#  Level-one cell
# ----------------------------------------------------------------------------
#  The 65 nm level-one cell of "Dynamic Stability Margin Analysis on SRAM"
#  (Sections 2.2 to 2.4, model parameters of its Appendix B). Section 5.1.2
#  gives its critical currents as 4.96e-4 A and -2.878e-4 A.

LEVEL_ONE = dict(vdd=1.0, threshold=0.18, k_pmos=0.0005859472212, k_nmos=0.00123172235, smooth=100.0)


def _smooth_ramp(x, smooth):
    return np.logaddexp(0.0, smooth * x) / smooth


def _level_one_currents(v1, v2, vdd, threshold, k_pmos, k_nmos, smooth):
    """Net current into V1 from its pull-up (gate V2) and pull-down (gate V2)."""
    ramp = lambda x: _smooth_ramp(x, smooth) ** 2  # noqa: E731
    pull_up = k_pmos * (ramp(vdd - v2 - threshold) - ramp(v1 - v2 - threshold))
    pull_down = k_nmos * (ramp(v2 - threshold) - ramp(v2 - v1 - threshold))
    return pull_up - pull_down


def _level_one_ncurve(points=201):
    """Current injected into V1 that holds it at each swept voltage."""
    voltage = np.linspace(0.0, LEVEL_ONE["vdd"], points)
    current = []
    for v1 in voltage:
        v2 = brentq(lambda v: _level_one_currents(v, v1, **LEVEL_ONE), -0.2, 1.2, xtol=1e-14)
        current.append(-_level_one_currents(v1, v2, **LEVEL_ONE))
    return voltage, np.array(current)


def test_level_one_cell_critical_currents():
    voltage, current = _level_one_ncurve()
    result = critical_current(voltage, current)
    assert result.high.current == pytest.approx(4.96e-4, rel=0.005)
    assert result.low.current == pytest.approx(-2.878e-4, rel=0.005)
    assert result.high.voltage == pytest.approx(0.3533, abs=0.002)
    assert result.low.voltage == pytest.approx(0.537, abs=0.002)
    assert result.critical == pytest.approx(2.878e-4, rel=0.005)


def test_level_one_cell_newton_converges_quickly():
    voltage, current = _level_one_ncurve(points=51)
    result = critical_current(voltage, current)
    assert result.high.steps <= 10 and result.low.steps <= 10
    assert result.high.current == pytest.approx(4.96e-4, rel=0.01)


# ----------------------------------------------------------------------------
#  N-curve peaks
# ----------------------------------------------------------------------------

def _cubic_peaks(scale, root):
    """Analytic extremes of scale * v (v - root) (v - 1)."""
    coefficients = scale * np.poly([0.0, root, 1.0])
    turns = np.roots(np.polyder(coefficients))
    return sorted(np.polyval(coefficients, turns))


def test_cubic_curve_gives_analytic_peaks():
    voltage = np.linspace(0.0, 1.0, 41)
    current = 3e-6 * voltage * (voltage - 0.3) * (voltage - 1.0)
    low, high = _cubic_peaks(3e-6, 0.3)
    result = critical_current(voltage, current)
    assert result.high.current == pytest.approx(high, rel=1e-4)
    assert result.low.current == pytest.approx(low, rel=1e-4)


@pytest.mark.parametrize("root", [0.3, 0.7])
def test_unequal_peaks_in_both_orders(root):
    voltage = np.linspace(0.0, 1.0, 61)
    current = 2e-6 * voltage * (voltage - root) * (voltage - 1.0)
    smaller = min(abs(peak) for peak in _cubic_peaks(2e-6, root))

    forward = critical_current(voltage, current)
    mirrored = critical_current(voltage, -current[::-1])
    reversed_sweep = critical_current(voltage[::-1], current[::-1])

    for result in (forward, mirrored, reversed_sweep):
        assert result.critical == pytest.approx(smaller, rel=1e-4)
    assert forward.high.current == pytest.approx(-mirrored.low.current, rel=1e-6)
    assert forward.low.current == pytest.approx(-mirrored.high.current, rel=1e-6)


def test_positive_peak_smaller_is_chosen():
    voltage = np.linspace(0.0, 1.0, 61)
    current = 2e-6 * voltage * (voltage - 0.3) * (voltage - 1.0)
    result = critical_current(voltage, current)
    assert result.high.current < -result.low.current
    assert result.critical == pytest.approx(result.high.current)


def test_cell_without_second_state_has_no_margin():
    voltage = np.linspace(0.0, 1.0, 41)
    current = 1e-6 * voltage * (1.5 - voltage)
    result = critical_current(voltage, current)
    assert result.critical == 0.0


def test_unsorted_sweep_is_refused():
    voltage = np.array([0.0, 0.2, 0.1, 0.3, 0.4, 0.5])
    with pytest.raises(ValueError):
        critical_current(voltage, np.sin(voltage))


# ----------------------------------------------------------------------------
#  Peaks refined on dense local sweeps
# ----------------------------------------------------------------------------

def _level_one_current(voltages):
    voltages = np.atleast_1d(np.asarray(voltages, dtype=float))
    current = []
    for v1 in voltages:
        v2 = brentq(lambda v: _level_one_currents(v, v1, **LEVEL_ONE), -0.2, 1.2, xtol=1e-14)
        current.append(-_level_one_currents(v1, v2, **LEVEL_ONE))
    return np.array(current)


def _sampler(curve):
    """Dense sweeps of `curve` over each window, as a bench supplies them."""
    calls = []

    def refine(windows, points):
        calls.append(list(windows))
        grids = [np.linspace(start, stop, points) for start, stop in windows]
        return [(grid, curve(grid)) for grid in grids]

    refine.calls = calls
    return refine


def test_refined_peaks_match_a_thousand_point_sweep():
    voltage = np.linspace(0.0, 1.0, 33)
    current = _level_one_current(voltage)
    fine = _level_one_current(np.linspace(0.0, 1.0, 1000))

    coarse = critical_current(voltage, current)
    assert abs(coarse.low.current / fine.min() - 1.0) > 0.01

    refine = _sampler(_level_one_current)
    result = critical_current(voltage, current, refine=refine, points=13)
    assert result.high.current == pytest.approx(fine.max(), rel=0.01)
    assert result.low.current == pytest.approx(fine.min(), rel=0.01)
    assert len(refine.calls) == 1 and len(refine.calls[0]) == 2


# A cubic N-curve with a C1 step of height STEP_HEIGHT starting just past
# its positive peak. Left of the step the curve is the cubic, right of it
# the cubic less the full step, so both peaks are known exactly.
CUBIC_SCALE = 3e-6
CUBIC_ROOT = 0.45
STEP_GAP = 0.005
STEP_WIDTH = 0.02


def _cubic(v):
    return CUBIC_SCALE * v * (v - CUBIC_ROOT) * (v - 1.0)


def _cubic_turns():
    return np.sort(np.roots([3.0, -2.0 * (1.0 + CUBIC_ROOT), CUBIC_ROOT]))


def _stepped_curve(v):
    v = np.asarray(v, dtype=float)
    turn = _cubic_turns()[0]
    height = 0.6 * _cubic(turn)
    x = v - (turn + STEP_GAP)
    ramp = lambda u: np.maximum(u, 0.0) ** 2  # noqa: E731
    step = 2.0 * height / STEP_WIDTH ** 2 * (ramp(x) - 2.0 * ramp(x - STEP_WIDTH / 2) + ramp(x - STEP_WIDTH))
    return _cubic(v) - step


def test_steep_edge_beside_a_peak_gives_the_known_peaks():
    high_turn, low_turn = _cubic_turns()
    high = _cubic(high_turn)
    low = _cubic(low_turn) - 0.6 * high
    voltage = np.linspace(0.0, 1.0, 33)
    current = _stepped_curve(voltage)

    coarse = critical_current(voltage, current)
    assert coarse.high.current > 1.03 * high

    result = critical_current(voltage, current, refine=_sampler(_stepped_curve), points=13)
    assert result.high.current == pytest.approx(high, rel=0.005)
    assert result.high.voltage == pytest.approx(high_turn, abs=0.003)
    assert result.low.current == pytest.approx(low, rel=1e-4)
    assert result.low.voltage == pytest.approx(low_turn, abs=0.001)


@pytest.mark.parametrize("fault", ["other_curve", "short", "nan", "narrow", "one_table", "unsorted"])
def test_bad_dense_sweep_fails(fault):
    voltage = np.linspace(0.0, 1.0, 33)
    current = _stepped_curve(voltage)

    def refine(windows, points):
        tables = []
        for start, stop in windows:
            grid = np.linspace(start, stop, points)
            values = _stepped_curve(grid)
            if fault == "other_curve":
                values = 1.05 * values
            elif fault == "short":
                grid, values = grid[:-3], values[:-3]
            elif fault == "nan":
                values[3] = np.nan
            elif fault == "narrow":
                grid = np.linspace(start, 0.5 * (start + stop), points)
                values = _stepped_curve(grid)
            elif fault == "unsorted":
                grid[[2, 3]] = grid[[3, 2]]
            tables.append((grid, values))
        return tables[:1] if fault == "one_table" else tables

    with pytest.raises(ValueError):
        critical_current(voltage, current, refine=refine, points=13)


# ----------------------------------------------------------------------------
#  Branch on a sagging rail
# ----------------------------------------------------------------------------

def _sagging_branch(step=0.005, peak=8.4e-9, at=0.31, fold=0.22):
    """High node pulled down from 0.663 V: a parabola to the fold, then the flipped cell."""
    voltage = np.arange(0.663, 0.0, -step)
    drawn = np.where(voltage > fold, peak - 2e-7 * (voltage - at) ** 2, -2e-6)
    return voltage, drawn


def test_branch_peak_of_a_known_parabola():
    voltage, drawn = _sagging_branch()
    found = branch_peak(voltage, drawn)
    assert found.current == pytest.approx(8.4e-9, rel=1e-9)
    assert found.voltage == pytest.approx(0.31, abs=1e-6)


@pytest.mark.parametrize("peak", [3e-9, 50e-9])
def test_branch_peak_follows_the_peak_not_the_flip(peak):
    voltage, drawn = _sagging_branch(peak=peak)
    assert branch_peak(voltage, drawn).current == pytest.approx(peak, rel=1e-9)


def test_branch_peak_stops_at_the_first_flip():
    voltage, drawn = _sagging_branch()
    # a second, larger hump after the flip belongs to the other state
    drawn = np.where(voltage < 0.1, 5e-8, drawn)
    assert branch_peak(voltage, drawn).current == pytest.approx(8.4e-9, rel=1e-9)


@pytest.mark.parametrize("fault", ["rising", "nan", "no_flip", "flip_at_once", "peak_at_fold"])
def test_bad_branch_fails(fault):
    voltage, drawn = _sagging_branch()
    if fault == "rising":
        voltage, drawn = voltage[::-1], drawn[::-1]
    elif fault == "nan":
        drawn = drawn.copy()
        drawn[40] = np.nan
    elif fault == "no_flip":
        drawn = np.where(drawn < 0.0, 1e-9, drawn)
    elif fault == "flip_at_once":
        drawn = np.where(voltage < 0.65, -2e-6, 1e-9)
    elif fault == "peak_at_fold":
        drawn = np.where(voltage > 0.22, 1e-8 * (0.663 - voltage), -2e-6)
    with pytest.raises(ValueError):
        branch_peak(voltage, drawn)


# ----------------------------------------------------------------------------
#  ngspice output
# ----------------------------------------------------------------------------

def test_written_ncurve_reads_and_measures():
    scale, table = read_sweep(CASES / "ncurve_cubic.txt", 2, min_points=20)
    assert scale.size == 41 and table.shape == (41, 2)
    result = critical_current(table[:, 0], -table[:, 1])
    low, high = _cubic_peaks(-2e-6, 0.4)
    assert result.high.current == pytest.approx(high, rel=1e-3)
    assert result.low.current == pytest.approx(low, rel=1e-3)


@pytest.mark.parametrize("name", [
    "ncurve_truncated.txt",
    "ncurve_garbled.txt",
    "ncurve_short_row.txt",
    "ncurve_nan.txt",
    "ncurve_unsorted.txt",
    "ncurve_header_only.txt",
    "no_such_file.txt",
])
def test_bad_output_fails(name):
    with pytest.raises(OutputError):
        read_sweep(CASES / name, 2, min_points=20)


def test_too_few_points_fail():
    with pytest.raises(OutputError):
        read_sweep(CASES / "ncurve_cubic.txt", 2, min_points=100)


def test_wrong_column_count_fails():
    with pytest.raises(OutputError):
        read_columns(CASES / "ncurve_cubic.txt", 4)


def test_session_keeps_one_circuit(tmp_path):
    deck = "* divider\nv1 in 0 1\nr1 in out 1k\nr2 out 0 1k\n.control\nop\necho OUT $&v(out)\n.endc\n.end\n"
    with Session(tmp_path, "divider", deck) as session:
        assert values(session.startup, "OUT") == [pytest.approx(0.5)]
        text = session.command("alter r2 = 3k\nop\necho OUT $&v(out)")
        assert values(text, "OUT") == [pytest.approx(0.75)]


def test_session_fails_on_simulator_errors(tmp_path):
    deck = "* divider\nv1 in 0 1\nr1 in out 1k\nr2 out 0 1k\n.end\n"
    with pytest.raises(SimulationError):
        with Session(tmp_path, "divider", deck) as session:
            session.command("dc v9 0 1 0.1")
    with pytest.raises(SimulationError):
        Session(tmp_path, "missing", ".include /no/such/file.sp\n.end\n")
    with pytest.raises(SimulationError):
        Session(tmp_path, "renamed", deck.replace(".end", ".nodeset v(x1.q)=1\n.control\nop\n.endc\n.end"))


FOLD_LOG = """No. of Data Rows : 136
Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: True gmin stepping failed
Note: Starting source stepping
Note: Source stepping completed
"""


@pytest.mark.parametrize("recovered", [FOLD_LOG, FOLD_LOG.replace(
    "Warning: True gmin stepping failed\nNote: Starting source stepping\nNote: Source stepping completed\n",
    "Note: True gmin stepping completed\n")])
def test_a_recovered_fold_passes_only_where_folds_are_expected(recovered):
    assert failures(recovered)
    assert failures(recovered, folds=True) == []


@pytest.mark.parametrize("ending", ["Warning: source stepping failed\n", "Error: no convergence in dc sweep\n",
                                    ""])
def test_a_fold_without_recovery_still_fails(ending):
    text = FOLD_LOG.replace("Note: Source stepping completed\n", ending)
    assert failures(text, folds=True)


def test_echoed_values_must_be_there_once():
    assert values("RAIL 0.5 1e-9\n", "RAIL") == [0.5, 1e-9]
    with pytest.raises(SimulationError):
        values("nothing here\n", "RAIL")
    with pytest.raises(SimulationError):
        values("RAIL 0.5 x\n", "RAIL")


def test_printed_vectors_read_in_full():
    text = ("ngspice 3 -> print v(vdda) v(bl0)\nv(vdda) = 8.049054288127552e-01\n"
            "V(BL0) = 1.180446183708674e-02\n@n.x.y[w] = 1.5e-07\n")
    found = printed(text, ["v(vdda)", "v(bl0)", "@n.x.y[w]"])
    assert found == {"v(vdda)": 0.8049054288127552, "v(bl0)": 0.01180446183708674, "@n.x.y[w]": 1.5e-7}


@pytest.mark.parametrize("text", [
    "v(vdda) = 0.8\n",
    "v(vdda) = 0.8\nv(bl0) = 0.01\nv(bl0) = 0.01\n",
    "v(vdda) = 0.8\nv(bl0) = 1.2e-0x\n",
    "v(vdda) = 0.8\nv(bl0) = nan\n",
    "v(vdda) = 0.8\nv(bl0) =\n",
])
def test_printed_vectors_missing_repeated_or_garbled_fail(text):
    with pytest.raises(SimulationError):
        printed(text, ["v(vdda)", "v(bl0)"])


# ----------------------------------------------------------------------------
#  Probe copied out of the sleeping array
# ----------------------------------------------------------------------------

def test_probe_pins_and_draws_of_the_schematic_array():
    assert icrit.probe_ports() == ["BL0", "BLB0", "WL0", "VDDA", "VSS"]
    devices = icrit.kit_devices(CASES / "icrit_bitcell.spice")
    assert devices == [("xmpu1", "sg13_lv_pmos"), ("xmpu2", "sg13_lv_pmos"), ("xmpd1", "sg13_lv_nmos"),
                       ("xmpd2", "sg13_lv_nmos"), ("xmpg1", "sg13_lv_nmos"), ("xmpg2", "sg13_lv_nmos")]
    vectors = icrit.draw_vectors(icrit.PROBE, devices)
    assert len(vectors) == 24
    assert vectors[0] == "@n.xarray.xr0c0.xmpu1.nsg13_lv_pmos[w]"
    assert vectors[-1] == "@n.xarray.xr0c0.xmpg2.nsg13_lv_nmos[factuo]"


def test_clamp_deck_forces_the_probe_only_after_its_operating_point(tmp_path):
    settings = {"folder": tmp_path, "netlist": CASES / "icrit_bitcell.spice",
                "header": tmp_path / "header.spice", "corner": "tt", "vdd": 1.08}
    deck = icrit.array_deck(settings, "clamp", clamp_sweep=True).splitlines()
    assert "rforce force xarray.xr0c0.q 1e15" in deck
    control = deck[deck.index(".control"):]
    order = [control.index(line) for line in
             ("op", "alter vbase dc = $&node_q", "alter rforce = 1", "dc vforce 0 $&bottom -0.005")]
    assert order == sorted(order)
    assert "rforce" not in "\n".join(icrit.array_deck(settings, "plain"))


def test_sample_header_names_the_mismatch_sections_and_the_seed(tmp_path):
    settings = {"header": FIXTURES / "signoff_header_ss.spice", "folder": tmp_path, "corner": "ss"}
    drawn = icrit.sample_settings(settings, 68)
    lines = drawn["header"].read_text().splitlines()
    assert drawn["folder"] == tmp_path and drawn["corner"] == "ss"
    assert lines[2] == ".lib /kit/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss_mismatch"
    assert lines[4] == ".lib /kit/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_wcs_mismatch"
    assert lines[7] == ".lib /kit/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_ss"
    assert ".option seed=68 method=gear reltol=1e-4" in lines
    assert sum("_mismatch" in line for line in lines) == 5
    assert icrit.sample_settings(drawn, 3)["header"].read_text().count("_mismatch") == 5


@pytest.mark.parametrize("cut", ["cornerCAP", "seed="])
def test_sample_header_without_a_section_or_seed_fails(tmp_path, cut):
    header = tmp_path / "header.spice"
    text = (FIXTURES / "signoff_header_ss.spice").read_text()
    header.write_text("\n".join(line for line in text.splitlines() if cut not in line) + "\n")
    with pytest.raises(SimulationError):
        icrit.sample_settings({"header": header, "folder": tmp_path}, 5)


def test_worst_sample_must_be_known_at_the_corner():
    with pytest.raises(SimulationError):
        icrit.worst_sample({"corner": "nokit"})
    assert all(1 <= icrit.worst_sample({"corner": corner}) <= 100 for corner in ("tt", "ss", "ff", "sf", "fs"))


def test_cell_with_other_devices_is_refused():
    with pytest.raises(SimulationError):
        icrit.kit_devices(CASES / "icrit_bitcell_resistor.spice")
    with pytest.raises(SimulationError):
        icrit.kit_devices(CASES / "icrit_bitcell.spice", cell="bitcell_dummy")


def test_draws_read_back_must_match():
    draws = {"@n.xarray.xr0c0.xmpu1.nsg13_lv_pmos[w]": 1.52e-7,
             "@n.xarray.xr0c0.xmpu1.nsg13_lv_pmos[delvto]": -4.7684e-3}
    good = "@n.xprobe.xmpu1.nsg13_lv_pmos[w] = 1.52e-07\n@n.xprobe.xmpu1.nsg13_lv_pmos[delvto] = -4.7684e-03\n"
    icrit.check_draws(good, draws)
    for bad in (good.replace("-4.7684e-03", "-4.7685e-03"), good.replace("-4.7684e-03", "4.7684e-03"),
                good.splitlines()[0] + "\n"):
        with pytest.raises(SimulationError):
            icrit.check_draws(bad, draws)


def test_copied_draw_reproduces_the_mismatched_probe(tmp_path, monkeypatch):
    """The probe deck's cell, given the array's draw, carries the array cell's current."""
    monkeypatch.setenv("PDK", "ihp-sg13g2")
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set, so the kit's mismatch models cannot be read")
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    shutil.copy(kit / ".spiceinit", tmp_path)
    header = tmp_path / "header.spice"
    header.write_text(f".lib {kit}/models/cornerMOSlv.lib mos_tt_mismatch\n.option seed=11\n")
    settings = {"header": header, "netlist": CASES / "icrit_bitcell.spice", "folder": tmp_path}
    vectors = icrit.draw_vectors(icrit.PROBE, icrit.kit_devices(settings["netlist"]))
    held = {"v(bl)": 0.01, "v(blb)": 0.012, "v(vdda)": 0.7}

    # the probe is the second cell drawn in the array
    array = deck_head(settings, "array") + [
        ".subckt array bl blb vdda",
        "xfirst bl blb 0 vdda 0 bitcell",
        f"{icrit.PROBE_CELL} bl blb 0 vdda 0 bitcell",
        ".ends",
        "vbl bl 0 0.01",
        "vblb blb 0 0.012",
        "vdda vdda 0 0.7",
        "xarray bl blb vdda array",
        "vforce force 0 0.3",
        f"rforce force {icrit.PROBE}.q 1",
        ".control", "op", "set numdgt=15", "print i(vforce)", "print " + " ".join(vectors), ".endc", ".end", "",
    ]
    text = run(tmp_path, "array", "\n".join(array))
    expected = printed(text, ["i(vforce)"])["i(vforce)"]
    draws = printed(text, vectors)

    def probe_current(copied):
        deck = icrit.probe_deck(settings, "probe", ["bl", "blb", "0", "vdda", "0"], held, copied)
        with Session(tmp_path, "probe", deck) as session:
            if copied:
                icrit.check_draws(session.startup, copied)
            output = session.command("alter vforce dc = 0.3\nop\nprint i(vforce)")
        return printed(output, ["i(vforce)"])["i(vforce)"]

    assert abs(expected) > 1e-7
    assert probe_current(draws) == pytest.approx(expected, rel=1e-5)
    assert abs(probe_current({}) / expected - 1.0) > 0.01


# ----------------------------------------------------------------------------
#  Drawn cell carved from the extracted array
# ----------------------------------------------------------------------------

def test_drawn_cell_takes_its_devices_and_wiring():
    cell = tcrit.carve_cell(CASES / "tcrit_extracted.spice", 0, 1)
    assert cell.ports == ["vss", "vdda", "bl1", "wl0", "blb1", "xr0c0_qb"]
    lines = cell.text.splitlines()
    assert lines[0] == ".subckt drawn_cell vss vdda bl1 wl0 blb1 xr0c0_qb"
    assert lines[-1] == ".ends"
    body = lines[1:-1]
    assert [line.split()[0] for line in body] == ["x6", "x7", "x8", "x9", "x10", "x11",
                                                   "cw3", "cw4", "cw5", "cw6", "cw7"]
    assert "x8 vdda qb q vdda sg13_lv_pmos" in cell.text
    assert "cw6 xr0c0_qb qb 6.63e-18" in cell.text
    assert not any("xr0c1" in line for line in body)


def test_drawn_cell_ports_take_their_sleeping_voltages():
    cell = tcrit.carve_cell(CASES / "tcrit_extracted.spice", 0, 1)
    ports = ["BL0", "BL1", "BLB0", "BLB1", "WL0", "VDDA", "VSS"]
    assert tcrit.environment_vectors(cell, ports) == {
        "vss": None, "vdda": "v(vdda)", "bl1": "v(bl1)", "wl0": None, "blb1": "v(blb1)",
        "xr0c0_qb": "v(xarray.xr0c0_qb)"}


@pytest.mark.parametrize("name, row, column", [
    ("tcrit_extracted.spice", 3, 3),
    ("tcrit_extracted_short.spice", 0, 1),
    ("tcrit_extracted_resistor.spice", 0, 1),
    ("tcrit_extracted_truncated.spice", 0, 0),
    ("icrit_bitcell.spice", 0, 0),
])
def test_drawn_cell_missing_short_or_garbled_fails(name, row, column):
    with pytest.raises(SimulationError):
        tcrit.carve_cell(CASES / name, row, column)


def test_schematic_array_has_no_drawn_cell():
    with pytest.raises(SimulationError):
        tcrit.carve_cell(ROOT / "spice" / "array.sp", 8, 8)


# ----------------------------------------------------------------------------
#  Separatrix and critical time
# ----------------------------------------------------------------------------

def _symmetric_settles_high(q, qb, duration=8.0, step=0.02):
    """Two equal inverters, integrated from each start at once."""
    def inverter(x):
        return 1.0 / (1.0 + np.exp((x - 0.5) / 0.05))

    def rate(state):
        a, b = state
        return np.array([inverter(b) - a, inverter(a) - b])

    state = np.array([q, qb], dtype=float)
    for _ in range(int(duration / step)):
        k1 = rate(state)
        k2 = rate(state + 0.5 * step * k1)
        k3 = rate(state + 0.5 * step * k2)
        k4 = rate(state + step * k3)
        state = state + step / 6.0 * (k1 + 2 * k2 + 2 * k3 + k4)
    return state[0] > state[1]


def test_symmetric_cell_gives_diagonal_separatrix():
    q, qb = trace_separatrix(_symmetric_settles_high, np.linspace(0.2, 0.8, 7), 0.0, 1.0, iterations=18)
    np.testing.assert_allclose(qb, q, atol=1e-3)
    cubic = fit_cubic(q, qb)
    assert np.polyval(cubic, 0.5) == pytest.approx(0.5, abs=1e-3)
    slope = np.polyval(np.polyder(cubic), 0.5)
    assert math.degrees(math.atan(slope)) == pytest.approx(45.0, abs=0.5)


def test_separatrix_range_must_cross():
    with pytest.raises(ValueError):
        trace_separatrix(_symmetric_settles_high, np.array([0.3, 0.6]), 0.7, 1.0)


def test_crossing_time_of_relaxing_state():
    tau = 2e-10
    time = np.linspace(0.0, 1e-9, 2001)
    q = np.exp(-time / tau)
    qb = 1.0 - q
    crossed = crossing_time(time, q, qb, [0.0, 0.0, 1.0, 0.0])
    assert crossed == pytest.approx(tau * math.log(2.0), rel=1e-3)


def test_crossing_time_of_charged_node():
    capacitance, current = 1e-15, 2e-7
    time = np.linspace(0.0, 4e-9, 401)
    q = 0.7 - current * time / capacitance
    qb = np.full_like(time, 0.3)
    assert crossing_time(time, q, qb, [0.0, 0.0, 1.0, 0.0]) == pytest.approx(2e-9, rel=1e-6)


def test_crossing_outside_traced_span_fails():
    time = np.linspace(0.0, 4e-9, 401)
    q = 0.7 - 2e-7 * time / 1e-15
    qb = np.full_like(time, 0.3)
    assert crossing_time(time, q, qb, [0.0, 0.0, 1.0, 0.0], span=(0.2, 0.8)) == pytest.approx(2e-9, rel=1e-6)
    with pytest.raises(ValueError):
        crossing_time(time, q, qb, [0.0, 0.0, 1.0, 0.0], span=(0.4, 0.8))


def test_crossing_time_needs_a_crossing():
    time = np.linspace(0.0, 1e-9, 11)
    with pytest.raises(NoCrossing):
        crossing_time(time, np.full(11, 0.8), np.full(11, 0.1), [0.0, 0.0, 1.0, 0.0])


def test_only_a_missing_crossing_asks_for_a_longer_window():
    time = np.linspace(0.0, 1e-9, 11)
    for q, qb in ((np.full(11, 0.5), np.full(11, 0.5)), (np.linspace(0.7, 0.1, 11), np.full(11, 0.3))):
        with pytest.raises(ValueError) as caught:
            crossing_time(time, q, qb, [0.0, 0.0, 1.0, 0.0], span=(0.35, 0.9))
        assert not isinstance(caught.value, NoCrossing)
