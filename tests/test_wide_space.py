"""Known answers of layout/wide_space.py on small drawn cells."""

import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "wide_space.py"
PYTHON = os.environ.get("PYTHON_EXE", sys.executable)
LAYER = {"M1": 8, "M2": 10, "M5": 67, "TM2": 134}


def draw(path, boxes):
    """A GDS with one top cell holding boxes (layer, x1, y1, x2, y2) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, *box in boxes:
        top.shapes(layout.layer(LAYER[layer], 0)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def run(*paths):
    return subprocess.run([PYTHON, str(SCRIPT), *map(str, paths)], capture_output=True, text=True)


def counts(tmp_path, boxes):
    """Exit code and the count printed for each rule."""
    result = run(draw(tmp_path / "cell.gds", boxes))
    found = dict(re.findall(r"top/(\S+): (\d+)", result.stdout))
    assert len(found) == 11, result.stdout + result.stderr
    return result.returncode, {rule: int(n) for rule, n in found.items() if n != "0"}


def lines(layer, width_left, width_right, space, run_length):
    """Two vertical lines side by side, facing over run_length."""
    return [(layer, 0, 0, width_left, run_length),
            (layer, width_left + space, 0, width_left + space + width_right, run_length)]


def test_wide_metal1_too_close(tmp_path):
    assert counts(tmp_path, lines("M1", 1.0, 1.0, 0.20, 2.0)) == (1, {"M1.e": 1})


def test_wide_metal1_at_the_space(tmp_path):
    assert counts(tmp_path, lines("M1", 1.0, 1.0, 0.22, 2.0)) == (0, {})


def test_just_under_the_space(tmp_path):
    assert counts(tmp_path, lines("M1", 1.0, 1.0, 0.21, 2.0)) == (1, {"M1.e": 1})


def test_run_must_pass_one_micron(tmp_path):
    assert counts(tmp_path, lines("M1", 1.0, 1.0, 0.20, 1.0)) == (0, {})
    assert counts(tmp_path, lines("M1", 1.0, 1.0, 0.20, 1.2)) == (1, {"M1.e": 1})


def test_lines_of_the_width_are_not_wide(tmp_path):
    assert counts(tmp_path, lines("M1", 0.30, 0.30, 0.20, 5.0)) == (0, {})
    assert counts(tmp_path, lines("M1", 0.20, 0.20, 0.18, 5.0)) == (0, {})


def test_one_wide_line_in_either_order(tmp_path):
    assert counts(tmp_path, lines("M1", 0.31, 0.30, 0.20, 5.0)) == (1, {"M1.e": 1})
    assert counts(tmp_path, lines("M1", 0.30, 0.31, 0.20, 5.0)) == (1, {"M1.e": 1})


def test_narrow_part_of_a_wide_shape(tmp_path):
    # a 1 um wide head on a 0.2 um line; the neighbour faces the line for
    # 3 um and the head for 0.8 um only
    boxes = [("M1", 0, 0, 0.2, 3.0), ("M1", -0.8, 3.0, 0.2, 3.8), ("M1", 0.4, 0, 0.6, 3.8)]
    assert counts(tmp_path, boxes) == (0, {})


def test_notch_beside_a_wide_arm(tmp_path):
    boxes = [("M1", 0, 0, 1.0, 3.0), ("M1", 1.2, 0, 2.2, 3.0), ("M1", 0, -1.0, 2.2, 0)]
    assert counts(tmp_path, boxes) == (1, {"M1.e": 1})


def test_metal2_width_and_space(tmp_path):
    assert counts(tmp_path, lines("M2", 0.40, 0.20, 0.23, 2.0)) == (1, {"M2.e": 1})
    assert counts(tmp_path, lines("M2", 0.39, 0.20, 0.23, 2.0)) == (0, {})
    assert counts(tmp_path, lines("M2", 0.40, 0.20, 0.24, 2.0)) == (0, {})


def test_plates_over_ten_microns(tmp_path):
    assert counts(tmp_path, lines("M5", 12.0, 12.0, 0.50, 12.0)) == (1, {"M5.f": 1})
    assert counts(tmp_path, lines("M5", 12.0, 12.0, 0.60, 12.0)) == (0, {})
    assert counts(tmp_path, lines("M5", 12.0, 12.0, 0.50, 9.0)) == (0, {})


def test_topmetal2(tmp_path):
    assert counts(tmp_path, lines("TM2", 6.0, 6.0, 4.0, 60.0)) == (1, {"TM2.bR": 1})
    assert counts(tmp_path, lines("TM2", 6.0, 6.0, 4.0, 40.0)) == (0, {})
    assert counts(tmp_path, lines("TM2", 6.0, 6.0, 5.0, 60.0)) == (0, {})


def test_place_of_a_violation(tmp_path):
    boxes = [("M1", 10, 20, 11, 22), ("M1", 11.2, 20, 11.5, 22), ("M1", 30, 40, 30.2, 41)]
    result = run(draw(tmp_path / "cell.gds", boxes))
    assert "top/M1.e: 1 at (11.1, 21)" in result.stdout, result.stdout


def test_every_file_is_checked(tmp_path):
    clean = draw(tmp_path / "clean.gds", lines("M1", 1.0, 1.0, 0.22, 2.0))
    dirty = draw(tmp_path / "dirty.gds", lines("M1", 1.0, 1.0, 0.20, 2.0))
    for order in ((clean, dirty), (dirty, clean)):
        result = run(*order)
        assert result.returncode == 1 and result.stdout.splitlines()[-1] == "WIDE SPACE FAIL"
    assert run(clean).stdout.splitlines()[-1] == "WIDE SPACE PASS"


def test_missing_file(tmp_path):
    assert run(tmp_path / "none.gds").returncode == 2


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x00\x03 not a layout")
    result = run(path)
    assert result.returncode == 2 and "PASS" not in result.stdout


def test_no_file():
    assert run().returncode == 2


def test_two_top_cells(tmp_path):
    layout = db.Layout()
    for name in ("a", "b"):
        layout.create_cell(name).shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 1000, 1000))
    path = tmp_path / "two.gds"
    layout.write(str(path))
    assert run(path).returncode == 2
