import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

import layouts

RULES = Path(__file__).resolve().parents[1] / "layout" / "rules.py"
FIGURE = re.compile(r"^(\S+) (\w+) = (.+)$")
DETAIL = re.compile(r"^(\S+) (LU\.b|M\d\.[ef]|TM2\.bR) ")


def run(*paths):
    """Exit code, figures of each cell, kit rules named in the detail lines, and stderr."""
    result = subprocess.run(
        [sys.executable, str(RULES), *map(str, paths)], capture_output=True, text=True, timeout=120)
    figures = {}
    rules = []
    for line in result.stdout.splitlines():
        figure = FIGURE.match(line)
        detail = DETAIL.match(line)
        if figure:
            cell, name, value = figure.groups()
            figures.setdefault(cell, {})[name] = value
        elif detail:
            rules.append(detail.group(2))
        else:
            raise AssertionError(f"unparsed line: {line}")
    return result.returncode, figures, rules, result.stderr


def measure(tmp_path, **changes):
    code, figures, rules, stderr = run(layouts.write(tmp_path / "sample.gds", **changes))
    assert list(figures) == ["sample"], stderr
    return code, figures["sample"], rules


# CLEAN LAYOUT

def test_clean_layout_passes(tmp_path):
    code, figures, rules = measure(tmp_path)
    assert code == 0
    assert rules == []
    assert figures["lu_b_violations"] == "0"
    assert figures["wide_space_violations"] == "0"
    assert float(figures["lu_b_worst_um"]) == pytest.approx(15.0, abs=0.05)
    assert figures["wide_space_worst_um"] == "0.250 (M1.e, limit 0.22)"


# PLANTED VIOLATIONS

PLANTED = {
    "n_plus_25um_from_tie": ({"n_plus_right": 25.0}, "LU.b"),
    "metal1_wide_0u2_over_2um": ({"metal1_wide": (0.5, 2.0, 0.2)}, "M1.e"),
    "metal3_very_wide_0u5_over_12um": ({"metal3_very_wide": (10.5, 12.0, 0.5)}, "M3.f"),
    "topmetal2_wide_4um_over_60um": ({"topmetal2_wide": (6.0, 60.0, 4.0)}, "TM2.bR"),
}


@pytest.mark.parametrize("changes, rule", PLANTED.values(), ids=PLANTED.keys())
def test_planted_violation_fails(tmp_path, changes, rule):
    code, figures, rules = measure(tmp_path, **changes)
    assert code == 1
    assert rules == [rule]
    counted = "lu_b_violations" if rule == "LU.b" else "wide_space_violations"
    clean = "wide_space_violations" if rule == "LU.b" else "lu_b_violations"
    assert figures[counted] == "1"
    assert figures[clean] == "0"


def test_planted_distances_are_reported(tmp_path):
    _, figures, _ = measure(tmp_path, n_plus_right=25.0)
    assert float(figures["lu_b_worst_um"]) == pytest.approx(25.0, abs=0.05)
    _, figures, _ = measure(tmp_path, topmetal2_wide=(6.0, 60.0, 4.0))
    assert figures["wide_space_worst_um"] == "4.000 (TM2.bR, limit 5)"


# LU.B

@pytest.mark.parametrize("reach, violations", [(15.0, 0), (19.5, 0), (20.5, 1), (25.0, 1), (40.0, 1)])
def test_tie_distance_limit(tmp_path, reach, violations):
    code, figures, _ = measure(tmp_path, n_plus_right=reach)
    assert code == (1 if violations else 0)
    assert figures["lu_b_violations"] == str(violations)
    assert float(figures["lu_b_worst_um"]) == pytest.approx(reach, abs=0.05)


@pytest.mark.parametrize("distance, violations", [(19.7, 0), (20.3, 1)])
def test_tie_distance_is_euclidean(tmp_path, distance, violations):
    code, figures, _ = measure(tmp_path, n_plus_diagonal=(distance, 20.0))
    assert code == (1 if violations else 0)
    assert figures["lu_b_violations"] == str(violations)
    assert float(figures["lu_b_worst_um"]) == pytest.approx(distance, abs=0.05)


def test_every_part_of_an_n_plus_area_counts(tmp_path):
    code, figures, rules = measure(tmp_path, n_plus_strip=(10.0, 30.0))
    assert code == 1
    assert rules == ["LU.b"]
    assert float(figures["lu_b_worst_um"]) == pytest.approx(30.0, abs=0.05)


def test_n_plus_inside_nwell_is_exempt(tmp_path):
    code, figures, _ = measure(tmp_path, well_n_plus_covered=False)
    assert code == 1
    assert figures["lu_b_violations"] == "1"
    assert float(figures["lu_b_worst_um"]) == pytest.approx(60.0, abs=0.05)


def test_p_plus_inside_nwell_is_no_tie(tmp_path):
    code, figures, _ = measure(tmp_path, tie_in_nwell=True)
    assert code == 1
    assert figures["lu_b_violations"] == "1"
    assert figures["lu_b_worst_um"] == "inf (no substrate tie)"


@pytest.mark.parametrize("right, left", [(12.0, 17.0), (17.0, 12.0)])
def test_farthest_n_plus_area_is_reported(tmp_path, right, left):
    code, figures, _ = measure(tmp_path, n_plus_right=right, n_plus_left=left)
    assert code == 0
    assert float(figures["lu_b_worst_um"]) == pytest.approx(17.0, abs=0.05)


# WIDE-LINE SPACE

NEAR_MISSES = {
    "metal1_run_0u8": {"metal1_wide": (0.5, 0.8, 0.2)},
    "metal1_space_0u23": {"metal1_wide": (0.5, 2.0, 0.23)},
    "metal3_run_9um": {"metal3_very_wide": (10.5, 12.0, 0.5, None, 3.0)},
    "metal3_width_9u5": {"metal3_very_wide": (9.5, 12.0, 0.5)},
    "metal3_space_0u65": {"metal3_very_wide": (10.5, 12.0, 0.65)},
    "topmetal2_run_40um": {"topmetal2_wide": (6.0, 60.0, 4.0, None, 20.0)},
    "topmetal2_width_4u5": {"topmetal2_wide": (4.5, 60.0, 4.0)},
    "topmetal2_space_5u5": {"topmetal2_wide": (6.0, 60.0, 5.5)},
}


@pytest.mark.parametrize("changes", NEAR_MISSES.values(), ids=NEAR_MISSES.keys())
def test_near_miss_passes(tmp_path, changes):
    code, figures, rules = measure(tmp_path, **changes)
    assert code == 0
    assert rules == []
    assert figures["wide_space_violations"] == "0"


@pytest.mark.parametrize("changes, rule", [
    ({"metal1_narrow": (0.32, 5.0, 0.18)}, "M1.e"),
    ({"metal2_narrow": (0.40, 5.0, 0.21)}, "M2.e"),
], ids=["metal1_0u32", "metal2_0u40"])
def test_narrow_lines_become_wide_past_the_width(tmp_path, changes, rule):
    code, figures, rules = measure(tmp_path, **changes)
    assert code == 1
    assert rules == [rule]
    assert figures["wide_space_violations"] == "1"


@pytest.mark.parametrize("space, violations", [(0.2, 1), (0.23, 0)])
def test_narrow_line_beside_wide_line(tmp_path, space, violations):
    code, figures, rules = measure(tmp_path, metal1_wide=(0.5, 2.0, space, 0.2))
    assert code == (1 if violations else 0)
    assert figures["wide_space_violations"] == str(violations)
    assert figures["wide_space_worst_um"] == f"{space:.3f} (M1.e, limit 0.22)"


@pytest.mark.parametrize("metal1_space, metal3_space, rule", [
    (0.30, 0.65, "M3.f"),
    (0.25, 0.70, "M1.e"),
])
def test_least_margin_is_reported(tmp_path, metal1_space, metal3_space, rule):
    code, figures, _ = measure(
        tmp_path, metal1_wide=(0.5, 2.0, metal1_space), metal3_very_wide=(10.5, 12.0, metal3_space))
    assert code == 0
    if rule == "M3.f":
        assert figures["wide_space_worst_um"] == f"{metal3_space:.3f} (M3.f, limit 0.6)"
    else:
        assert figures["wide_space_worst_um"] == f"{metal1_space:.3f} (M1.e, limit 0.22)"


@pytest.mark.parametrize("first, second", [(0.26, 0.30), (0.30, 0.26)])
def test_closest_pair_is_reported(tmp_path, first, second):
    _, figures, _ = measure(
        tmp_path, metal1_wide=(0.5, 2.0, first), metal1_second=(0.5, 2.0, second))
    assert figures["wide_space_worst_um"] == "0.260 (M1.e, limit 0.22)"


def test_violation_inside_a_subcell_counts(tmp_path):
    path = layouts.write(tmp_path / "sample.gds", metal1_wide=(0.5, 2.0, 0.2))
    layout = db.Layout()
    layout.read(str(path))
    child = layout.top_cell()
    top = layout.create_cell("wrapper")
    top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(5.0, 7.0)))
    layout.write(str(path))
    code, figures, rules, _ = run(path)
    assert code == 1
    assert list(figures) == ["wrapper"]
    assert rules == ["M1.e"]


def test_topmetal2_under_an_inductor_is_exempt(tmp_path):
    code, figures, _ = measure(tmp_path, topmetal2_wide=(6.0, 60.0, 4.0), inductor_over_topmetal2=True)
    assert code == 0
    assert figures["wide_space_violations"] == "0"


# INPUTS

def test_missing_file_fails(tmp_path):
    code, figures, _, stderr = run(tmp_path / "absent.gds")
    assert code != 0
    assert figures == {}
    assert "absent.gds" in stderr


@pytest.mark.parametrize("garble", ["text", "truncated"])
def test_garbled_file_fails(tmp_path, garble):
    path = layouts.write(tmp_path / "sample.gds")
    if garble == "text":
        path.write_text("not a layout\n")
    else:
        path.write_bytes(path.read_bytes()[:200])
    code, figures, _, stderr = run(path)
    assert code != 0
    assert figures == {}
    assert stderr


def test_layout_without_top_cell_fails(tmp_path):
    path = tmp_path / "empty.gds"
    db.Layout().write(str(path))
    code, figures, _, stderr = run(path)
    assert code != 0
    assert figures == {}
    assert "no top cell" in stderr


def test_top_cell_without_shapes_fails(tmp_path):
    path = tmp_path / "blank.gds"
    layout = db.Layout()
    layout.create_cell("blank")
    layout.write(str(path))
    code, figures, _, stderr = run(path)
    assert code != 0
    assert figures == {}
    assert "no shapes" in stderr


def test_no_input_fails():
    code, figures, _, _ = run()
    assert code != 0
    assert figures == {}


def test_every_file_is_measured(tmp_path):
    clean = layouts.write(tmp_path / "clean.gds", name="clean")
    planted = layouts.write(tmp_path / "planted.gds", name="planted", n_plus_right=25.0)
    for order in [(clean, planted), (planted, clean)]:
        code, figures, _, _ = run(*order)
        assert code == 1
        assert figures["clean"]["lu_b_violations"] == "0"
        assert figures["planted"]["lu_b_violations"] == "1"
    code, figures, _, _ = run(clean, tmp_path / "absent.gds")
    assert code != 0
