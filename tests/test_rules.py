# ============================================================================
#  test_rules.py    known answers of the own rule script
# ============================================================================

import subprocess
import sys
from pathlib import Path

import klayout.db as klayout
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "rules.py"
sys.path.insert(0, str(SCRIPT.parent))

import rules  # noqa: E402

LYP = rules.default_lyp()


# ----------------------------------------------------------------------------
#  Drawing
# ----------------------------------------------------------------------------

def draw(path, shapes):
    """Writes a one-cell GDS; shapes are (layer name, x1, y1, x2, y2) in um."""
    layers = rules.read_layers(LYP)
    layout = klayout.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for name, x1, y1, x2, y2 in shapes:
        index = layout.layer(*layers[name])
        top.shapes(index).insert(klayout.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


def tie(x, y):
    return [("Activ", x, y, x + 1, y + 1), ("pSD", x - 0.1, y - 0.1, x + 1.1, y + 1.1),
            ("Cont", x + 0.42, y + 0.42, x + 0.58, y + 0.58)]


def load(path):
    layout, top = rules.read_layout(str(path))
    return layout, top, rules.read_layers(LYP)


def latchup(path):
    return rules.latchup_margin(*load(path))[0]


def wide(path, name, width):
    for layer, threshold, run, spacing in rules.WIDE_SPACING:
        if layer == name and threshold == width:
            return rules.wide_spacing_margin(*load(path), layer, threshold, run, spacing)[0]
    raise KeyError(name)


# ----------------------------------------------------------------------------
#  LU.b
# ----------------------------------------------------------------------------

def test_latchup_passes_by_a_little(tmp_path):
    gds = draw(tmp_path / "near.gds", tie(0, 0) + [("Activ", 10, 0, 20.9, 1)])
    assert latchup(gds) == pytest.approx(0.1, abs=0.002)


def test_latchup_misses_by_a_little(tmp_path):
    gds = draw(tmp_path / "far.gds", tie(0, 0) + [("Activ", 10, 0, 21.1, 1)])
    assert latchup(gds) == pytest.approx(-0.1, abs=0.002)


def test_latchup_is_euclidean(tmp_path):
    # far corner 12 um across and 16 um up from the tie corner: 20 um
    gds = draw(tmp_path / "diagonal.gds", tie(0, 0) + [("Activ", 12.5, 16.5, 13, 17)])
    assert latchup(gds) == pytest.approx(0.0, abs=0.002)


def test_latchup_ignores_well_and_uncontacted_tie(tmp_path):
    shapes = tie(0, 0) + [("Activ", 30, 0, 31, 1), ("NWell", 29, -1, 32, 2),
                          ("Activ", 5, 0, 6, 1), ("pSD", 4.9, -0.1, 6.1, 1.1),
                          ("Activ", 10, 0, 21.1, 1)]
    gds = draw(tmp_path / "well.gds", shapes)
    assert latchup(gds) == pytest.approx(-0.1, abs=0.002)


# ----------------------------------------------------------------------------
#  Wide-line spacing
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name, width, line, space, expected", [
    ("Metal1", 0.3, 0.5, 0.23, 0.01),
    ("Metal1", 0.3, 0.5, 0.21, -0.01),
    ("Metal3", 0.39, 0.5, 0.25, 0.01),
    ("Metal3", 0.39, 0.5, 0.23, -0.01),
    ("Metal2", 10.0, 12.0, 0.61, 0.01),
    ("Metal2", 10.0, 12.0, 0.59, -0.01),
])
def test_wide_spacing(tmp_path, name, width, line, space, expected):
    length = 12.0
    shapes = [(name, 0, 0, line, length), (name, line + space, 0, line + space + 0.3, length)]
    gds = draw(tmp_path / "wide.gds", shapes)
    assert wide(gds, name, width) == pytest.approx(expected, abs=0.002)


@pytest.mark.parametrize("space, expected", [(5.1, 0.1), (4.9, -0.1)])
def test_top_metal_spacing(tmp_path, space, expected):
    shapes = [("TopMetal2", 0, 0, 6, 60), ("TopMetal2", 6 + space, 0, 6 + space + 2, 60)]
    gds = draw(tmp_path / "top.gds", shapes)
    assert wide(gds, "TopMetal2", 5.0) == pytest.approx(expected, abs=0.002)


def test_narrow_line_and_short_run_are_exempt(tmp_path):
    shapes = [("Metal1", 0, 0, 0.3, 5), ("Metal1", 0.49, 0, 0.79, 5),
              ("Metal1", 10, 0, 10.5, 5), ("Metal1", 10.7, 0, 11, 0.9)]
    gds = draw(tmp_path / "exempt.gds", shapes)
    assert wide(gds, "Metal1", 0.3) is None


# ----------------------------------------------------------------------------
#  Inputs that must fail
# ----------------------------------------------------------------------------

def run_script(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], capture_output=True, text=True)


def test_missing_gds_fails(tmp_path):
    result = run_script(str(tmp_path / "absent.gds"))
    assert result.returncode != 0
    assert "lu_b_margin_um" not in result.stdout


def test_unreadable_gds_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58not a stream file" * 3)
    result = run_script(str(garbled))
    assert result.returncode != 0
    assert "lu_b_margin_um" not in result.stdout


def test_layout_without_n_plus_fails(tmp_path):
    gds = draw(tmp_path / "metal_only.gds", [("Metal1", 0, 0, 0.5, 5), ("Metal1", 0.73, 0, 1.0, 5)])
    result = run_script(gds.as_posix())
    assert result.returncode != 0
    assert "lu_b_margin_um" not in result.stdout


def test_layout_without_metal_fails(tmp_path):
    gds = draw(tmp_path / "front_end.gds", tie(0, 0) + [("Activ", 10, 0, 20.9, 1)])
    result = run_script(gds.as_posix())
    assert result.returncode != 0
    assert "wide_space_margin_um" not in result.stdout


def test_script_prints_both_margins(tmp_path):
    gds = draw(tmp_path / "both.gds", tie(0, 0) + [("Activ", 10, 0, 20.9, 1),
                                                    ("Metal1", 0, 0, 0.5, 5), ("Metal1", 0.73, 0, 1.0, 5)])
    result = run_script(gds.as_posix())
    assert result.returncode == 0, result.stderr
    values = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert float(values["lu_b_margin_um"]) == pytest.approx(0.1, abs=0.002)
    assert float(values["wide_space_margin_um"]) == pytest.approx(0.01, abs=0.002)
