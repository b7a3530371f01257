# ==============================================================================
# test_rules.py  LU.b and wide-metal space on drawn layouts
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from layout import rules

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "rules.py"
LAYERS = {**rules.LAYERS, "GatPoly": (5, 0)}

# Substrate tie of 1 x 1 um at the origin
TIE = [("Activ", (0, 0, 1, 1)), ("pSD", (-0.5, -0.5, 1.5, 1.5))]


def draw(shapes, name="lna_core"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, box in shapes:
        cell.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(*box))
    return layout, cell


def found(shapes):
    layout, cell = draw(shapes)
    violations = rules.measure(layout, cell)
    assert set(violations) == set(rules.RULES)
    return violations


def checks(shapes):
    violations = found(shapes)
    return sorted(item.check for rule in rules.RULES for item in violations[rule])


def beside(layer, width, space, run=2.0, length=10.0, other=0.2):
    """A wide line from the origin and a narrower one beside it."""
    left = width + space
    return [(layer, (0, 0, width, length)),
            (layer, (left, 2.0, left + other, 2.0 + run))]


def write(tmp_path, shapes, name="lna_core"):
    layout, _ = draw(shapes, name)
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return path


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True, timeout=60)


# ------------------------------------------------------------------------------
# Wide Metal1
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("width, space, expected", [
    (0.31, 0.21,  ["M1.e"]),
    (0.31, 0.219, ["M1.e"]),
    (0.31, 0.22,  []),
    (0.30, 0.21,  []),
    (0.30, 0.18,  []),
])
def test_metal1_wide_space(width, space, expected):
    assert checks(beside("Metal1", width, space)) == expected


@pytest.mark.parametrize("width, run, space, expected", [
    (10.01, 10.01, 0.59, ["M1.f"]),
    (10.01, 10.01, 0.60, []),
    (10.00, 10.01, 0.59, []),
    (10.01, 10.00, 0.59, []),
])
def test_metal1_very_wide_space(width, run, space, expected):
    shapes = beside("Metal1", width, space, run=run, length=20.0, other=0.5)
    assert checks(shapes) == expected


# ------------------------------------------------------------------------------
# Wide Metal2 to Metal5
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("layer, check", [
    ("Metal2", "M2.e"), ("Metal3", "M3.e"), ("Metal4", "M4.e"), ("Metal5", "M5.e"),
])
def test_metaln_wide_space(layer, check):
    assert checks(beside(layer, 0.5, 0.23)) == [check]
    assert checks(beside(layer, 0.5, 0.24)) == []


@pytest.mark.parametrize("width, run, space, expected", [
    (0.40, 2.00,  0.23, ["M2.e"]),
    (0.39, 2.00,  0.23, []),
    (0.50, 1.01,  0.23, ["M2.e"]),
    (0.50, 1.00,  0.23, []),
    (0.50, 0.50,  0.21, []),
])
def test_metal2_width_and_run(width, run, space, expected):
    assert checks(beside("Metal2", width, space, run=run)) == expected


@pytest.mark.parametrize("layer, check", [
    ("Metal2", "M2.f"), ("Metal3", "M3.f"), ("Metal4", "M4.f"), ("Metal5", "M5.f"),
])
def test_metaln_very_wide_space(layer, check):
    assert checks(beside(layer, 10.01, 0.59, run=10.01, length=20.0)) == [check]
    assert checks(beside(layer, 10.01, 0.60, run=10.01, length=20.0)) == []
    assert checks(beside(layer, 10.00, 0.59, run=10.01, length=20.0)) == []


# ------------------------------------------------------------------------------
# Wide TopMetal2
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("width, run, space, expected", [
    (5.01, 50.01, 4.99, ["TM2.bR"]),
    (5.01, 50.01, 5.00, []),
    (5.00, 50.01, 4.99, []),
    (5.01, 50.00, 4.99, []),
])
def test_topmetal2_wide_space(width, run, space, expected):
    shapes = beside("TopMetal2", width, space, run=run, length=60.0, other=2.0)
    assert checks(shapes) == expected


def test_topmetal2_inside_inductor_is_not_wide():
    shapes = beside("TopMetal2", 5.01, 4.0, run=50.01, length=60.0, other=2.0)
    assert checks(shapes) == ["TM2.bR"]
    assert checks(shapes + [("IND", (-1, -1, 7, 61))]) == []


def test_topmetal1_has_no_wide_rule():
    assert checks(beside("TopMetal1", 20.0, 1.64, run=60.0, length=80.0, other=1.64)) == []


# ------------------------------------------------------------------------------
# Wide-line shapes
# ------------------------------------------------------------------------------

def test_two_wide_lines_give_one_violation():
    shapes = [("Metal2", (0, 0, 0.5, 5)), ("Metal2", (0.73, 0, 1.23, 5))]
    violations = found(shapes)[rules.WIDE]
    assert [item.check for item in violations] == ["M2.e"]

    box = violations[0].box
    assert box.left == pytest.approx(0.5, abs=0.002)
    assert box.right == pytest.approx(0.73, abs=0.002)
    assert box.height() == pytest.approx(5.0, abs=0.01)


def test_notch_beside_wide_arm():
    # U of one polygon: wide left arm, narrow right arm, wide base
    def u_shape(notch):
        return [("Metal2", (0, 0, 0.5, 5)),
                ("Metal2", (0, 0, 0.8 + notch, 0.5)),
                ("Metal2", (0.5 + notch, 0, 0.8 + notch, 5))]

    assert checks(u_shape(0.23)) == ["M2.e"]
    assert checks(u_shape(0.24)) == []


def test_touching_shapes_are_one_line():
    # Two 0.25 um strips that abut make one 0.5 um line
    strips = [("Metal2", (0, 0, 0.25, 10)), ("Metal2", (0.25, 0, 0.5, 10))]
    neighbour = [("Metal2", (0.73, 2, 0.93, 4))]
    assert checks(strips + neighbour) == ["M2.e"]
    assert checks(strips[1:] + neighbour) == []


def test_wide_and_narrow_parts_of_one_line():
    # Step from 0.5 um to 0.2 um, neighbour beside the narrow part only
    line = [("Metal2", (0, 0, 0.5, 5)), ("Metal2", (0, 5, 0.2, 10))]
    assert checks(line + [("Metal2", (0.43, 6, 0.63, 9))]) == []
    assert checks(line + [("Metal2", (0.73, 1, 0.93, 4))]) == ["M2.e"]


def test_shapes_of_subcells_are_flattened():
    layout, top = draw([("Metal2", (0.73, 2, 0.93, 4))])
    child = layout.create_cell("wire")
    child.shapes(layout.layer(*rules.LAYERS["Metal2"])).insert(db.DBox(0, 0, 0.5, 10))
    top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(0, 0)))

    violations = rules.measure(layout, top)
    assert [item.check for item in violations[rules.WIDE]] == ["M2.e"]


# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("far_edge, count", [(21.0, 0), (21.01, 1)])
def test_nplus_reach_along_axis(far_edge, count):
    violations = found(TIE + [("Activ", (15, 0, far_edge, 1))])
    assert len(violations[rules.LATCHUP]) == count
    assert violations[rules.WIDE] == []


@pytest.mark.parametrize("corner, count", [(15.14, 0), (15.16, 1)])
def test_nplus_reach_on_diagonal(corner, count):
    # Far corner 19.997 um and 20.025 um from the tie corner at (1, 1)
    violations = found(TIE + [("Activ", (10, 10, corner, corner))])
    assert len(violations[rules.LATCHUP]) == count


def test_only_the_far_part_is_flagged():
    violations = found(TIE + [("Activ", (5, 0, 30, 1))])[rules.LATCHUP]
    assert len(violations) == 1
    assert violations[0].check == "LU.b"
    assert violations[0].box.left == pytest.approx(21.0, abs=0.002)
    assert violations[0].box.right == pytest.approx(30.0, abs=0.002)


def test_nplus_without_tie():
    assert len(found([("Activ", (0, 0, 2, 1))])[rules.LATCHUP]) == 1


def test_nplus_inside_nwell_is_not_checked():
    shapes = [("Activ", (50, 0, 60, 1)), ("NWell", (49, -1, 61, 2))]
    assert found(shapes)[rules.LATCHUP] == []


def test_psd_activ_outside_well_is_a_tie():
    far = [("Activ", (40, 0, 45, 1)), ("pSD", (39.5, -0.5, 45.5, 1.5))]
    assert found(TIE + far)[rules.LATCHUP] == []


def test_tie_inside_nwell_does_not_count():
    nplus = [("Activ", (5, 0, 6, 1))]
    assert found(TIE + nplus)[rules.LATCHUP] == []
    assert len(found(TIE + nplus + [("NWell", (-1, -1, 2, 2))])[rules.LATCHUP]) == 1


# ------------------------------------------------------------------------------
# Both rules in one layout
# ------------------------------------------------------------------------------

def test_one_violation_of_each_rule():
    shapes = TIE + [("Activ", (15, 0, 21.5, 1))] + beside("Metal2", 0.5, 0.23)
    violations = found(shapes)
    assert [item.check for item in violations[rules.LATCHUP]] == ["LU.b"]
    assert [item.check for item in violations[rules.WIDE]] == ["M2.e"]

    text, passed = rules.lines(violations)
    assert not passed
    assert text[-1] == "rules: FAIL"


def test_clean_layout_passes():
    shapes = TIE + [("Activ", (15, 0, 21, 1))] + beside("Metal2", 0.5, 0.24)
    text, passed = rules.lines(found(shapes))
    assert passed
    assert text[-1] == "rules: PASS"


# ------------------------------------------------------------------------------
# Input that cannot be checked
# ------------------------------------------------------------------------------

def test_empty_cell_fails():
    layout, cell = draw([("pSD", (0, 0, 1, 1))])
    with pytest.raises(rules.LayoutError):
        rules.measure(layout, cell)


def test_missing_file_fails(tmp_path):
    with pytest.raises(rules.LayoutError):
        rules.load(tmp_path / "absent.gds")


def test_text_file_fails(tmp_path):
    path = tmp_path / "lna_core.gds"
    path.write_text("lna_core\n")
    with pytest.raises(rules.LayoutError):
        rules.load(path)


def test_oasis_file_fails(tmp_path):
    layout, _ = draw(TIE)
    oasis = tmp_path / "lna_core.oas"
    layout.write(str(oasis))
    path = tmp_path / "lna_core.gds"
    path.write_bytes(oasis.read_bytes())
    with pytest.raises(rules.LayoutError):
        rules.load(path)


def test_truncated_gds_fails(tmp_path):
    whole = write(tmp_path, TIE)
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole.read_bytes()[:40])
    with pytest.raises(rules.LayoutError):
        rules.load(path)


def test_missing_cell_fails(tmp_path):
    path = write(tmp_path, TIE, name="other")
    with pytest.raises(rules.LayoutError):
        rules.load(path, "lna_core")


def test_several_top_cells_need_a_name(tmp_path):
    layout, _ = draw(TIE)
    layout.create_cell("spare")
    path = tmp_path / "two.gds"
    layout.write(str(path))
    with pytest.raises(rules.LayoutError):
        rules.load(path)
    _, cell = rules.load(path, "lna_core")
    assert cell.name == "lna_core"


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def test_cli_fails_on_violations(tmp_path):
    shapes = TIE + [("Activ", (15, 0, 21.5, 1))] + beside("Metal2", 0.5, 0.23)
    result = run(write(tmp_path, shapes), "--cell", "lna_core")
    lines = result.stdout.splitlines()

    assert result.returncode == 1
    assert lines[-1] == "rules: FAIL"
    assert lines[0].split()[:2] == ["LU.b", "1"]
    assert lines[1].split()[:3] == ["wide-metal", "space", "1"]
    assert "M2.e (0.615, 3.000)" in lines[1]


def test_cli_passes_clean_layout(tmp_path):
    shapes = TIE + [("Activ", (15, 0, 21, 1))] + beside("Metal2", 0.5, 0.24)
    result = run(write(tmp_path, shapes))
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.splitlines()[-1] == "rules: PASS"


@pytest.mark.parametrize("case", ["absent", "text", "cell", "empty"])
def test_cli_fails_on_bad_input(tmp_path, case):
    if case == "absent":
        arguments = [tmp_path / "absent.gds"]
    elif case == "text":
        path = tmp_path / "lna_core.gds"
        path.write_text("lna_core\n")
        arguments = [path]
    elif case == "cell":
        arguments = [write(tmp_path, TIE), "--cell", "nocell"]
    else:
        arguments = [write(tmp_path, [("GatPoly", (0, 0, 1, 1))])]

    result = run(*arguments)
    assert result.returncode != 0
    assert result.stdout.splitlines()[-1] == "rules: FAIL"
    assert "PASS" not in result.stdout
