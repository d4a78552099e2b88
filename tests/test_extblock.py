import os
import subprocess
import sys

import klayout.db as db
import pytest

from helpers import ROOT

sys.path.insert(0, os.path.join(ROOT, "layout"))
import extblock  # noqa: E402


def resistor_layout(path, bodies):
    """A top cell placing one child that holds the given PolyRes boxes (um)."""
    layout = db.Layout()
    layout.dbu = 0.001
    top, child = layout.create_cell("pw_array"), layout.create_cell("rppd_child")
    for x1, y1, x2, y2 in bodies:
        child.shapes(layout.layer(128, 0)).insert(db.DBox(x1, y1, x2, y2))
    child.shapes(layout.layer(8, 0)).insert(db.DBox(0, 0, 1, 1))
    top.insert(db.CellInstArray(child.cell_index(), db.Trans(db.Vector(10000, 0))))
    layout.write(str(path))


def extblock_boxes(path):
    layout = db.Layout()
    layout.read(str(path))
    region = db.Region(layout.cell("pw_array").begin_shapes_rec(layout.layer(111, 0))).merged()
    boxes = [polygon.bbox() for polygon in region.each()]
    return sorted((box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000) for box in boxes)


def run(source, target):
    return subprocess.run([sys.executable, f"{ROOT}/layout/extblock.py", str(source), str(target), "--top", "pw_array"],
                          capture_output=True, text=True)


def test_marker_has_the_kit_margins(tmp_path):
    resistor_layout(tmp_path / "in.gds", [(0, 0.43, 2.86, 0.93)])
    result = run(tmp_path / "in.gds", tmp_path / "out.gds")
    assert result.returncode == 0, result.stderr
    assert "over 1 rppd" in result.stdout
    assert extblock_boxes(tmp_path / "out.gds") == [pytest.approx((9.8, -0.18, 13.06, 1.54))]


def test_every_body_is_counted(tmp_path):
    resistor_layout(tmp_path / "in.gds", [(0, 0, 1, 0.5), (0, 5, 1, 5.5)])
    layout = db.Layout()
    layout.read(str(tmp_path / "in.gds"))
    assert extblock.mark(layout, layout.cell("pw_array")) == 2


def test_stacked_rows_share_one_marker(tmp_path):
    resistor_layout(tmp_path / "in.gds", [(0, 0, 18, 0.5), (0, 1.88, 18, 2.38), (0, 8, 18, 8.5)])
    assert run(tmp_path / "in.gds", tmp_path / "out.gds").returncode == 0
    assert extblock_boxes(tmp_path / "out.gds") == [pytest.approx((9.8, -0.61, 28.2, 2.99)),
                                                    pytest.approx((9.8, 7.39, 28.2, 9.11))]


def test_layout_without_rppd_fails(tmp_path):
    resistor_layout(tmp_path / "in.gds", [])
    result = run(tmp_path / "in.gds", tmp_path / "out.gds")
    assert result.returncode != 0
    assert not (tmp_path / "out.gds").exists()


def test_missing_top_cell_fails(tmp_path):
    resistor_layout(tmp_path / "in.gds", [(0, 0, 1, 0.5)])
    result = subprocess.run([sys.executable, f"{ROOT}/layout/extblock.py", str(tmp_path / "in.gds"),
                             str(tmp_path / "out.gds"), "--top", "nokit_array"], capture_output=True, text=True)
    assert result.returncode != 0
    assert "no cell nokit_array" in result.stderr
