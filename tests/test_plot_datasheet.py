# ============================================================================
#  test_plot_datasheet.py    values.csv reading of the datasheet plots
# ============================================================================

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(ROOT / "doc"))

import plot_datasheet as plots  # noqa: E402


def records(name):
    return plots.read_values(CASES / name)


# ----------------------------------------------------------------------------
#  Known file
# ----------------------------------------------------------------------------

def test_critical_currents_by_corner_in_run_order():
    samples = plots.critical_currents(records("datasheet_values.csv"))
    assert list(samples) == ["tt", "ss"]
    assert samples["tt"].tolist() == [1621.73, 1498.28, 1897.22]
    assert samples["ss"].tolist() == [812.5, 1077.18, 628.253]
    assert samples["ss"].min() == 628.253


def test_rail_voltages_by_corner():
    rails = plots.rail_voltages(records("datasheet_values.csv"))
    assert rails == {"tt": 0.804912, "ss": 0.66711}


def test_quoted_place_is_one_field():
    found = plots.row_records(records("datasheet_values.csv"), "sense_offset", "mV")
    assert found == [("sense_offset", "ss, sigma of 30 samples", 5.5605435576118705, "mV", "schematic")]


# ----------------------------------------------------------------------------
#  Missing rows
# ----------------------------------------------------------------------------

def test_missing_rail_row_fails():
    with pytest.raises(plots.PlotInputError, match="sleep_rail"):
        plots.rail_voltages(records("datasheet_values_no_rail.csv"))


def test_missing_critical_current_row_fails():
    with pytest.raises(plots.PlotInputError, match="critical_current"):
        plots.critical_currents(records("datasheet_values_no_icrit.csv"))


def test_wrong_unit_fails():
    with pytest.raises(plots.PlotInputError, match="unit"):
        plots.row_records(records("datasheet_values.csv"), "sleep_rail", "mV")


def test_missing_file_fails(tmp_path):
    with pytest.raises(plots.PlotInputError, match="no such file"):
        plots.read_values(tmp_path / "values.csv")


# ----------------------------------------------------------------------------
#  Garbled files
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name, message", [
    ("datasheet_values_garbled.csv", "not a number"),
    ("datasheet_values_nan.csv", "not finite"),
    ("datasheet_values_short_line.csv", "4 fields"),
    ("datasheet_values_truncated.csv", "cut off"),
])
def test_garbled_file_fails(name, message):
    with pytest.raises(plots.PlotInputError, match=message):
        records(name)


def test_repeated_sample_fails():
    with pytest.raises(plots.PlotInputError, match="twice"):
        plots.critical_currents(records("datasheet_values_repeated_sample.csv"))


def test_wrong_header_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,place,value,unit,netlist\nsleep_rail,tt,0.8,V,schematic\n")
    with pytest.raises(plots.PlotInputError, match="first line"):
        plots.read_values(path)


# ----------------------------------------------------------------------------
#  Command line
# ----------------------------------------------------------------------------

def run_folder(tmp_path, case):
    spec = tmp_path / "run" / "spec"
    spec.mkdir(parents=True)
    shutil.copy(CASES / case, spec / "values.csv")
    return tmp_path / "run"


def test_missing_row_draws_nothing(tmp_path):
    run = run_folder(tmp_path, "datasheet_values_no_rail.csv")
    assert plots.main([str(run), "--only", "icrit", "vret", "--out", str(tmp_path)]) == 1
    assert not list(tmp_path.glob("*.png"))


def test_known_file_draws_both_plots(tmp_path):
    run = run_folder(tmp_path, "datasheet_values.csv")
    assert plots.main([str(run), "--only", "icrit", "vret", "--out", str(tmp_path)]) == 0
    assert sorted(path.name for path in tmp_path.glob("*.png")) == [
        "icrit_distribution.png", "vret_corners.png"]


# ----------------------------------------------------------------------------
#  Margin against the rail
# ----------------------------------------------------------------------------

def sweep_copy(tmp_path):
    run = tmp_path / "sweep"
    shutil.copytree(CASES / "margin_sweep", run)
    return run


def test_margin_sweep_is_ordered_by_supply_on_the_icrit_rail():
    sweep = plots.margin_sweep([CASES / "margin_sweep"])
    assert sweep["supply"].tolist() == [1.08, 1.2, 1.32]
    assert sweep["rail"].tolist() == [0.7114, 0.8049, 0.8912]
    assert sweep["icrit"].tolist() == [1754.9, 2822.0, 3504.0]
    assert sweep["icrit_clamp"].tolist() == [151.2, 190.8, 230.5]
    assert sweep["tcrit"].tolist() == [1.3727, 0.866, 0.662]


def test_margin_sweep_pools_runs_of_separate_benches(tmp_path):
    runs = []
    for bench in plots.MARGIN_BENCHES:
        run = tmp_path / bench
        shutil.copytree(CASES / "margin_sweep" / "spec" / bench, run / "spec" / bench)
        runs.append(run)
    assert plots.margin_sweep(runs)["tcrit"].tolist() == [1.3727, 0.866, 0.662]


def test_margin_sweep_without_one_bench_at_one_supply_fails(tmp_path):
    run = sweep_copy(tmp_path)
    shutil.rmtree(run / "spec" / "icrit_clamp" / "tt_vdd_1.2")
    with pytest.raises(plots.PlotInputError, match="lack a run"):
        plots.margin_sweep([run])


def test_margin_sweep_of_two_supplies_fails(tmp_path):
    run = sweep_copy(tmp_path)
    for bench in plots.MARGIN_BENCHES:
        shutil.rmtree(run / "spec" / bench / "tt_vdd_1.32")
    with pytest.raises(plots.PlotInputError, match="at least 3"):
        plots.margin_sweep([run])


def test_margin_sweep_with_rails_apart_fails(tmp_path):
    run = sweep_copy(tmp_path)
    log = run / "spec" / "tcrit" / "tt_vdd_1.08" / "command.log"
    log.write_text(log.read_text().replace("rail_v = 0.7116", "rail_v = 0.7216"))
    with pytest.raises(plots.PlotInputError, match="rails"):
        plots.margin_sweep([run])


@pytest.mark.parametrize("old, new, message", [
    ("tcrit_ns = 0.866", "tcrit_ns = fast", "not a number"),
    ("tcrit_ns = 0.866", "tcrit_ns 0.866", "not a figure"),
    ("tcrit_ns = 0.866", "tcrit_ns = nan", "not finite"),
    ("tcrit_ns = 0.866", "time_ns = 0.866", "no figure tcrit_ns"),
])
def test_garbled_bench_log_fails(tmp_path, old, new, message):
    run = sweep_copy(tmp_path)
    log = run / "spec" / "tcrit" / "tt_vdd_1.2" / "command.log"
    log.write_text(log.read_text().replace(old, new))
    with pytest.raises(plots.PlotInputError, match=message):
        plots.margin_sweep([run])


def test_cut_off_bench_log_fails(tmp_path):
    run = sweep_copy(tmp_path)
    log = run / "spec" / "icrit" / "tt_vdd_1.2" / "command.log"
    log.write_text(log.read_text().rstrip("\n"))
    with pytest.raises(plots.PlotInputError, match="cut off"):
        plots.margin_sweep([run])


def test_margin_plot_is_drawn_from_a_known_sweep(tmp_path):
    run = run_folder(tmp_path, "datasheet_values.csv")
    status = plots.main([str(run), "--only", "margin", "--sweep", str(CASES / "margin_sweep"),
                         "--out", str(tmp_path)])
    assert status == 0
    assert [path.name for path in tmp_path.glob("*.png")] == ["margin_rail.png"]
