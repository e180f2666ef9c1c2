import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import rules  # noqa: E402

NM = 1000


def layout_with(*shapes):
    """A one-cell layout with boxes given as (layer, datatype, x0, y0, x1, y1) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, datatype, *corners in shapes:
        x0, y0, x1, y1 = (round(value * NM) for value in corners)
        top.shapes(layout.layer(layer, datatype)).insert(db.Box(x0, y0, x1, y1))
    return layout


def write(tmp_path, layout):
    path = tmp_path / "case.gds"
    layout.write(str(path))
    return str(path)


def found(tmp_path, *shapes):
    return [rule for rule, _ in rules.check(write(tmp_path, layout_with(*shapes)))]


# LU.b
def nplus_beside_tie(distance):
    tie = [(1, 0, 0, 0, 1, 1), (14, 0, -0.1, -0.1, 1.1, 1.1)]
    return tie + [(1, 0, 1 + distance - 2, 0, 1 + distance, 1)]


def test_tie_reach_passes_10nm_inside(tmp_path):
    assert found(tmp_path, *nplus_beside_tie(19.99)) == []


def test_tie_reach_fails_10nm_outside(tmp_path):
    assert found(tmp_path, *nplus_beside_tie(20.01)) == ["LU.b"]


def test_tie_reach_diagonal(tmp_path):
    # a far corner 14.135 um right of and above the tie's corner is 19.99 um away, one at 14.15 is 20.01 um
    tie = [(1, 0, 0, 0, 1, 1), (14, 0, -0.1, -0.1, 1.1, 1.1)]
    assert found(tmp_path, *tie, (1, 0, 13, 13, 15.135, 15.135)) == []
    assert found(tmp_path, *tie, (1, 0, 13, 13, 15.15, 15.15)) == ["LU.b"]


def test_nplus_without_any_tie_fails(tmp_path):
    assert found(tmp_path, (1, 0, 0, 0, 1, 1)) == ["LU.b"]


def test_nplus_inside_a_well_needs_no_substrate_tie(tmp_path):
    assert found(tmp_path, (1, 0, 0, 0, 1, 1), (31, 0, -1, -1, 2, 2)) == []


# WIDE-METAL SPACING
def beside(layer, width, run, space, narrow=0.2):
    """A wide line and a narrow one beside it over the run."""
    return [(layer, 0, 0, 0, run, width), (layer, 0, 0, width + space, run, width + space + narrow)]


@pytest.mark.parametrize("layer, rule, width, space", [
    (8, "M1.e", 0.31, 0.22), (10, "M2.e", 0.40, 0.24), (30, "M3.e", 0.40, 0.24),
    (50, "M4.e", 0.40, 0.24), (67, "M5.e", 0.40, 0.24),
])
def test_wide_line_space(tmp_path, layer, rule, width, space):
    assert found(tmp_path, *beside(layer, width, 1.5, space + 0.01)) == []
    assert found(tmp_path, *beside(layer, width, 1.5, space - 0.01)) == [rule]


@pytest.mark.parametrize("layer, width", [(8, 0.30), (10, 0.39)])
def test_line_at_the_width_limit_is_not_wide(tmp_path, layer, width):
    assert found(tmp_path, *beside(layer, width, 1.5, 0.21)) == []


@pytest.mark.parametrize("layer", [8, 10])
def test_short_run_is_exempt(tmp_path, layer):
    assert found(tmp_path, *beside(layer, 0.5, 0.99, 0.21)) == []
    assert [rule[:3] for rule in found(tmp_path, *beside(layer, 0.5, 1.01, 0.21))] == [f"M{1 if layer == 8 else 2}."]


@pytest.mark.parametrize("layer, rule", [(8, "M1.f"), (50, "M4.f")])
def test_very_wide_line_space(tmp_path, layer, rule):
    assert found(tmp_path, *beside(layer, 10.01, 10.01, 0.61)) == []
    assert found(tmp_path, *beside(layer, 10.01, 10.01, 0.59)) == [rule]
    assert found(tmp_path, *beside(layer, 10.01, 9.99, 0.59)) == []


def test_top_metal2_space(tmp_path):
    assert found(tmp_path, *beside(134, 5.01, 50.01, 5.01, narrow=2)) == []
    assert found(tmp_path, *beside(134, 5.01, 50.01, 4.99, narrow=2)) == ["TM2.bR"]
    assert found(tmp_path, *beside(134, 5.01, 49.99, 4.99, narrow=2)) == []


def test_notch_of_one_wide_shape_counts(tmp_path):
    # a U whose arms are 0.5 um wide and 0.2 um apart over 2 um
    u = [(10, 0, 0, 0, 1.2, 0.5), (10, 0, 0, 0.5, 0.5, 2.5), (10, 0, 0.7, 0.5, 1.2, 2.5)]
    assert found(tmp_path, *u) == ["M2.e"]


def test_command_exit_status(tmp_path):
    good = write(tmp_path, layout_with(*beside(10, 0.4, 1.5, 0.25)))
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "rules.py"), good], capture_output=True, text=True)
    assert result.returncode == 0 and "0 violations" in result.stdout
    bad = tmp_path / "bad.gds"
    layout_with(*beside(10, 0.4, 1.5, 0.23)).write(str(bad))
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "rules.py"), str(bad)], capture_output=True, text=True)
    assert result.returncode == 1 and "M2.e" in result.stdout


def test_missing_layout_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "rules.py"), str(tmp_path / "none.gds")],
                            capture_output=True, text=True)
    assert result.returncode == 2
