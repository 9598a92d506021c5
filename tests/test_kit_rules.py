import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "layout", "kit_rules.py")
db = pytest.importorskip("klayout.db")
sys.path.insert(0, os.path.join(ROOT, "layout"))
import kit_rules  # noqa: E402


def write(path, boxes):
    """boxes: (layer, datatype, x1, y1, x2, y2) in um"""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, datatype, *corners in boxes:
        index = layout.layer(layer, datatype)
        top.shapes(index).insert(db.DBox(*corners))
    layout.write(str(path))
    return str(path)


def run(path):
    return subprocess.run([sys.executable, SCRIPT, path], capture_output=True, text=True)


def figures(path):
    layout, top = kit_rules.load(path)
    return kit_rules.latchup(layout, top).count(), sum(kit_rules.wide_spacing(layout, top).values())


# wide-metal spacing

def test_wide_metal2_lines_too_close(tmp_path):
    gds = write(tmp_path / "a.gds", [(10, 0, 0, 0, 0.5, 5), (10, 0, 0.7, 0, 1.2, 5)])
    assert figures(gds)[1] >= 1


def test_wide_metal2_lines_far_enough(tmp_path):
    gds = write(tmp_path / "a.gds", [(10, 0, 0, 0, 0.5, 5), (10, 0, 0.75, 0, 1.25, 5)])
    assert figures(gds)[1] == 0


def test_narrow_lines_are_not_judged(tmp_path):
    gds = write(tmp_path / "a.gds", [(10, 0, 0, 0, 0.3, 5), (10, 0, 0.5, 0, 0.8, 5)])
    assert figures(gds)[1] == 0


def test_one_wide_line_beside_a_narrow_one(tmp_path):
    gds = write(tmp_path / "a.gds", [(10, 0, 0, 0, 0.5, 5), (10, 0, 0.7, 0, 1.0, 5)])
    assert figures(gds)[1] >= 1


def test_short_run_is_not_judged(tmp_path):
    gds = write(tmp_path / "a.gds", [(10, 0, 0, 0, 0.5, 5), (10, 0, 0.7, 4.2, 1.2, 9)])
    assert figures(gds)[1] == 0


def test_metal1_threshold_differs_from_metal2(tmp_path):
    # 0.35 um lines 0.2 um apart: wide on Metal1 (over 0.3), not on Metal2 (over 0.39)
    m1 = write(tmp_path / "m1.gds", [(8, 0, 0, 0, 0.35, 5), (8, 0, 0.55, 0, 0.9, 5)])
    m2 = write(tmp_path / "m2.gds", [(10, 0, 0, 0, 0.35, 5), (10, 0, 0.55, 0, 0.9, 5)])
    assert figures(m1)[1] >= 1
    assert figures(m2)[1] == 0


def test_very_wide_lines_need_0p6(tmp_path):
    near = write(tmp_path / "near.gds", [(30, 0, 0, 0, 12, 12), (30, 0, 12.5, 0, 24.5, 12)])
    far = write(tmp_path / "far.gds", [(30, 0, 0, 0, 12, 12), (30, 0, 12.6, 0, 24.6, 12)])
    assert figures(near)[1] >= 1
    assert figures(far)[1] == 0


def test_topmetal2(tmp_path):
    near = write(tmp_path / "near.gds", [(134, 0, 0, 0, 6, 60), (134, 0, 10, 0, 16, 60)])
    far = write(tmp_path / "far.gds", [(134, 0, 0, 0, 6, 60), (134, 0, 11, 0, 17, 60)])
    assert figures(near)[1] >= 1
    assert figures(far)[1] == 0


def test_a_lone_wide_line_passes(tmp_path):
    gds = write(tmp_path / "a.gds", [(10, 0, 0, 0, 20, 20), (10, 0, 20, 0, 20.5, 40)])
    assert figures(gds)[1] == 0


# LU.b

def test_nplus_near_a_tie_passes(tmp_path):
    gds = write(tmp_path / "a.gds", [(1, 0, 0, 0, 1, 1), (1, 0, 15, 0, 16, 1), (14, 0, 14.9, -0.1, 16.1, 1.1)])
    assert figures(gds)[0] == 0


def test_nplus_far_from_a_tie_fails(tmp_path):
    gds = write(tmp_path / "a.gds", [(1, 0, 0, 0, 1, 1), (1, 0, 25, 0, 26, 1), (14, 0, 24.9, -0.1, 26.1, 1.1)])
    assert figures(gds)[0] == 1


def test_only_the_far_part_of_a_long_nplus_fails(tmp_path):
    gds = write(tmp_path / "a.gds", [(1, 0, 0, 0, 40, 1), (1, 0, 0, 3, 1, 4), (14, 0, -0.1, 2.9, 1.1, 4.1)])
    layout, top = kit_rules.load(gds)
    region = kit_rules.latchup(layout, top)
    assert region.count() == 1
    assert region.bbox().left > 19000
    assert region.bbox().left < 21000


def test_blocked_nsd_is_not_nplus(tmp_path):
    gds = write(tmp_path / "a.gds", [(1, 0, 0, 0, 1, 1), (7, 21, -0.1, -0.1, 1.1, 1.1)])
    assert figures(gds)[0] == 0


def test_nplus_in_a_well_is_not_judged(tmp_path):
    gds = write(tmp_path / "a.gds", [(1, 0, 0, 0, 1, 1), (31, 0, -1, -1, 2, 2)])
    assert figures(gds)[0] == 0


def test_pplus_in_a_well_is_no_tie(tmp_path):
    gds = write(tmp_path / "a.gds", [(1, 0, 0, 0, 1, 1), (1, 0, 5, 0, 6, 1), (14, 0, 4.9, -0.1, 6.1, 1.1),
                                     (31, 0, 4, -1, 7, 2)])
    assert figures(gds)[0] == 1


# the command

def test_command_prints_and_fails_on_a_violation(tmp_path):
    gds = write(tmp_path / "a.gds", [(1, 0, 0, 0, 1, 1), (10, 0, 0, 0, 0.5, 5), (10, 0, 0.7, 0, 1.2, 5)])
    result = run(gds)
    assert result.returncode == 1
    assert "lub_violations = 1" in result.stdout
    assert "wide_space_violations = 0" not in result.stdout


def test_command_passes_a_clean_layout(tmp_path):
    gds = write(tmp_path / "a.gds", [(10, 0, 0, 0, 0.5, 5), (10, 0, 0.75, 0, 1.25, 5)])
    result = run(gds)
    assert result.returncode == 0
    assert "lub_violations = 0" in result.stdout
    assert "wide_space_violations = 0" in result.stdout


def test_missing_gds_fails(tmp_path):
    result = run(str(tmp_path / "none.gds"))
    assert result.returncode == 2
    assert "violations" not in result.stdout


def test_empty_gds_fails(tmp_path):
    layout = db.Layout()
    layout.create_cell("top")
    layout.write(str(tmp_path / "empty.gds"))
    result = run(str(tmp_path / "empty.gds"))
    assert result.returncode == 2


def test_garbled_gds_fails(tmp_path):
    (tmp_path / "bad.gds").write_bytes(b"not a layout")
    result = run(str(tmp_path / "bad.gds"))
    assert result.returncode == 2
