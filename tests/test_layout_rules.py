import math
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from measure.layout_rules import latch_up_um, load, main, spacing

ROOT = Path(__file__).resolve().parent.parent
ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METAL1, METAL2, METAL3, TOPMETAL2 = (8, 0), (10, 0), (30, 0), (134, 0)


def gds(folder, boxes, name="cell"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, box in boxes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    path = Path(folder) / f"{name}.gds"
    layout.write(str(path))
    return path


def measured(folder, boxes):
    return load(gds(folder, boxes), "cell")


def nplus(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2))]


def tie(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2)), (PSD, (x1, y1, x2, y2))]


def line(layer, x, y, length, width):
    return [(layer, (x, y, x + length, y + width))]


# LU.B

def test_lu_b_known_distance(tmp_path):
    layout, cell = measured(tmp_path, nplus(0, 0, 1, 1) + tie(15, 0, 16, 1))
    assert latch_up_um(layout, cell) == pytest.approx(15.0, abs=0.01)


def test_lu_b_is_euclidean(tmp_path):
    layout, cell = measured(tmp_path, nplus(0, 0, 0.2, 0.2) + tie(9.2, 12.2, 10, 13))
    assert latch_up_um(layout, cell) == pytest.approx(math.hypot(9.2, 12.2), abs=0.01)


def test_lu_b_worst_point_inside_the_area(tmp_path):
    layout, cell = measured(tmp_path, nplus(0, 0, 30, 1) + tie(-1, 0, 0, 1) + tie(30, 0, 31, 1))
    assert latch_up_um(layout, cell) == pytest.approx(15.0, abs=0.01)


@pytest.mark.parametrize("near, far", [(0, 40), (40, 0)])
def test_lu_b_worst_of_two_areas(tmp_path, near, far):
    boxes = (nplus(near, 0, near + 1, 1) + tie(near + 5, 0, near + 6, 1)
             + nplus(far, 0, far + 1, 1) + tie(far - 12, 0, far - 11, 1))
    layout, cell = measured(tmp_path, boxes)
    assert latch_up_um(layout, cell) == pytest.approx(12.0, abs=0.01)


def test_lu_b_fails_at_25_um(tmp_path, capsys):
    path = gds(tmp_path, nplus(0, 0, 1, 1) + tie(25, 0, 26, 1))
    assert main([str(path), "cell"]) == 1
    out = capsys.readouterr().out
    assert "lu_b_max_um = 25.0" in out
    assert "layout_rules = fail (LU.b)" in out


def test_lu_b_fails_without_tie(tmp_path, capsys):
    path = gds(tmp_path, nplus(0, 0, 1, 1))
    assert main([str(path), "cell"]) == 1
    assert "lu_b_max_um = no tie" in capsys.readouterr().out


def test_lu_b_tie_in_nwell_is_no_tie(tmp_path):
    layout, cell = measured(tmp_path, nplus(0, 0, 1, 1) + tie(5, 0, 6, 1) + [(NWELL, (4, -1, 7, 2))])
    assert latch_up_um(layout, cell) == math.inf


def test_lu_b_ignores_nplus_in_nwell(tmp_path):
    layout, cell = measured(tmp_path, nplus(0, 0, 1, 1) + [(NWELL, (-1, -1, 2, 2))] + tie(40, 0, 41, 1))
    assert latch_up_um(layout, cell) is None


# WIDE-METAL SPACING

@pytest.mark.parametrize("gap, violated", [(0.20, True), (0.30, False)])
def test_metal2_wide_line(tmp_path, gap, violated):
    layout, cell = measured(tmp_path, line(METAL2, 0, 0, 5, 0.5) + line(METAL2, 0, 0.5 + gap, 5, 0.2))
    item = spacing(layout, cell, "metal2")
    assert item.space_um == pytest.approx(gap, abs=1e-3)
    assert item.limit_um == 0.24
    assert item.violated is violated


def test_metal2_narrow_line_does_not_count(tmp_path):
    layout, cell = measured(tmp_path, line(METAL2, 0, 0, 5, 0.35) + line(METAL2, 0, 0.55, 5, 0.2))
    assert spacing(layout, cell, "metal2").space_um is None


def test_metal1_limit_differs_from_metal2(tmp_path):
    layout, cell = measured(tmp_path, line(METAL1, 0, 0, 5, 0.35) + line(METAL1, 0, 0.58, 5, 0.2))
    item = spacing(layout, cell, "metal1")
    assert item.space_um == pytest.approx(0.23, abs=1e-3)
    assert item.limit_um == 0.22
    assert not item.violated
    assert spacing(layout, cell, "metal2").space_um is None


def test_short_run_does_not_count(tmp_path):
    layout, cell = measured(tmp_path, line(METAL2, 0, 0, 5, 0.5) + line(METAL2, 1, 0.7, 0.8, 0.2))
    assert spacing(layout, cell, "metal2").space_um == math.inf


@pytest.mark.parametrize("below, above", [(0.26, 0.30), (0.30, 0.26)])
def test_metal2_worst_of_two_neighbours(tmp_path, below, above):
    boxes = (line(METAL2, 0, 0, 5, 0.5) + line(METAL2, 0, 0.5 + above, 5, 0.2)
             + line(METAL2, 0, -below - 0.2, 5, 0.2))
    layout, cell = measured(tmp_path, boxes)
    assert spacing(layout, cell, "metal2").space_um == pytest.approx(0.26, abs=1e-3)


def test_metal3_ten_micron_tier(tmp_path):
    layout, cell = measured(tmp_path, line(METAL3, 0, 0, 12, 12) + line(METAL3, 0, 12.5, 12, 0.3))
    item = spacing(layout, cell, "metal3")
    assert item.rule == "M3.f"
    assert item.space_um == pytest.approx(0.5, abs=1e-3)
    assert item.limit_um == 0.6
    assert item.violated


def test_topmetal2(tmp_path, capsys):
    path = gds(tmp_path, line(TOPMETAL2, 0, 0, 60, 4) + line(TOPMETAL2, 0, 8, 60, 4))
    assert main([str(path), "cell"]) == 0
    assert "topmetal2_wide_space_um = none" in capsys.readouterr().out

    path = gds(tmp_path, line(TOPMETAL2, 0, 0, 60, 6) + line(TOPMETAL2, 0, 10, 60, 3))
    assert main([str(path), "cell"]) == 1
    out = capsys.readouterr().out
    assert "topmetal2_wide_space_um = 4.000 (limit 5, TM2.bR)" in out
    assert "layout_rules = fail (TM2.bR)" in out


# INPUTS

def test_empty_cell_passes_with_none(tmp_path, capsys):
    assert main([str(gds(tmp_path, [])), "cell"]) == 0
    out = capsys.readouterr().out
    assert "lu_b_max_um = none" in out
    assert "metal3_wide_space_um = none" in out
    assert "layout_rules = pass" in out


def test_bad_inputs_fail(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x00\x07not a stream file")
    good = gds(tmp_path, nplus(0, 0, 1, 1) + tie(5, 0, 6, 1))
    for argv in ([str(tmp_path / "missing.gds"), "cell"], [str(garbled), "cell"], [str(good), "nocell"]):
        run = subprocess.run([sys.executable, "-m", "measure.layout_rules", *argv], cwd=ROOT,
                             capture_output=True, text=True)
        assert run.returncode == 2, argv
        assert "layout_rules:" in run.stderr
        assert "layout_rules = pass" not in run.stdout
